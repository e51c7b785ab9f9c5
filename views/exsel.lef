VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# EXSEL standard-cell library -- written by gen/lef_write.py from the cells' GDS

SITE exsel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END exsel_site

MACRO exsel__buf_1
  CLASS CORE ;
  FOREIGN exsel__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1605 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4455 ;
    PORT
      LAYER li1 ;
        RECT 1.575 0.260 1.745 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.175 0.085 0.345 0.720 ;
      RECT 1.135 0.085 1.305 0.950 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 0.175 2.380 0.345 3.245 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END exsel__buf_1

MACRO exsel__buf_2
  CLASS CORE ;
  FOREIGN exsel__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1605 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5445 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 0.720 ;
      RECT 1.135 0.085 1.305 0.950 ;
      RECT 2.055 0.085 2.225 0.950 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.055 2.030 2.225 3.245 ;
      RECT 0.175 2.380 0.345 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END exsel__buf_2

MACRO exsel__buf_4
  CLASS CORE ;
  FOREIGN exsel__buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0890 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 1.210 ;
        RECT 2.555 0.260 2.725 3.070 ;
        RECT 1.595 1.210 2.555 1.380 ;
        RECT 1.595 1.380 1.765 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 1.135 0.085 1.305 0.950 ;
      RECT 2.075 0.085 2.245 0.950 ;
      RECT 3.015 0.085 3.185 0.950 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.075 2.030 2.245 3.245 ;
      RECT 3.015 2.030 3.185 3.245 ;
      RECT 0.000 3.245 3.360 3.415 ;
  END
END exsel__buf_4

MACRO exsel__buf_8
  CLASS CORE ;
  FOREIGN exsel__buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.1780 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 1.210 ;
        RECT 2.555 0.260 2.725 1.210 ;
        RECT 3.515 0.260 3.685 1.210 ;
        RECT 4.475 0.260 4.645 3.070 ;
        RECT 1.595 1.210 4.475 1.380 ;
        RECT 1.595 1.380 1.765 3.070 ;
        RECT 2.555 1.380 2.725 3.070 ;
        RECT 3.515 1.380 3.685 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.280 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 1.135 0.085 1.305 0.950 ;
      RECT 2.075 0.085 2.245 0.950 ;
      RECT 3.035 0.085 3.205 0.950 ;
      RECT 3.995 0.085 4.165 0.950 ;
      RECT 4.935 0.085 5.105 0.950 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.075 2.030 2.245 3.245 ;
      RECT 3.035 2.030 3.205 3.245 ;
      RECT 3.995 2.030 4.165 3.245 ;
      RECT 4.935 2.030 5.105 3.245 ;
      RECT 0.000 3.245 5.280 3.415 ;
  END
END exsel__buf_8

MACRO exsel__clkbuf_1
  CLASS CORE ;
  FOREIGN exsel__clkbuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3915 ;
    PORT
      LAYER li1 ;
        RECT 1.575 0.260 1.745 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.175 0.085 0.345 0.720 ;
      RECT 1.135 0.085 1.305 0.750 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 0.175 2.190 0.345 3.245 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END exsel__clkbuf_1

MACRO exsel__clkbuf_2
  CLASS CORE ;
  FOREIGN exsel__clkbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4785 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 0.720 ;
      RECT 1.135 0.085 1.305 0.750 ;
      RECT 2.055 0.085 2.225 0.750 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.055 2.030 2.225 3.245 ;
      RECT 0.175 2.190 0.345 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END exsel__clkbuf_2

MACRO exsel__clkbuf_4
  CLASS CORE ;
  FOREIGN exsel__clkbuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2175 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9570 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 1.210 ;
        RECT 2.555 0.260 2.725 3.070 ;
        RECT 1.595 1.210 2.555 1.380 ;
        RECT 1.595 1.380 1.765 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.175 0.085 0.345 0.750 ;
      RECT 1.135 0.085 1.305 0.750 ;
      RECT 2.075 0.085 2.245 0.750 ;
      RECT 3.015 0.085 3.185 0.750 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.075 2.030 2.245 3.245 ;
      RECT 3.015 2.030 3.185 3.245 ;
      RECT 0.000 3.245 3.360 3.415 ;
  END
END exsel__clkbuf_4

MACRO exsel__clkbuf_8
  CLASS CORE ;
  FOREIGN exsel__clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2175 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.9140 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.260 1.765 1.210 ;
        RECT 2.555 0.260 2.725 1.210 ;
        RECT 3.515 0.260 3.685 1.210 ;
        RECT 4.475 0.260 4.645 3.070 ;
        RECT 1.595 1.210 4.475 1.380 ;
        RECT 1.595 1.380 1.765 3.070 ;
        RECT 2.555 1.380 2.725 3.070 ;
        RECT 3.515 1.380 3.685 3.070 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.280 0.085 ;
      RECT 0.175 0.085 0.345 0.750 ;
      RECT 1.135 0.085 1.305 0.750 ;
      RECT 2.075 0.085 2.245 0.750 ;
      RECT 3.035 0.085 3.205 0.750 ;
      RECT 3.995 0.085 4.165 0.750 ;
      RECT 4.935 0.085 5.105 0.750 ;
      RECT 0.615 0.260 0.785 3.070 ;
      RECT 0.785 1.580 1.365 1.750 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.135 2.030 1.305 3.245 ;
      RECT 2.075 2.030 2.245 3.245 ;
      RECT 3.035 2.030 3.205 3.245 ;
      RECT 3.995 2.030 4.165 3.245 ;
      RECT 4.935 2.030 5.105 3.245 ;
      RECT 0.000 3.245 5.280 3.415 ;
  END
END exsel__clkbuf_8

MACRO exsel__conb_1
  CLASS CORE ;
  FOREIGN exsel__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2268 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.950 0.345 3.070 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1134 ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.260 1.265 1.010 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.635 0.085 0.805 0.720 ;
      RECT 0.175 0.260 0.250 1.380 ;
      RECT 0.250 0.260 0.345 1.130 ;
      RECT 0.250 1.130 0.420 1.460 ;
      RECT 1.020 1.500 1.190 1.830 ;
      RECT 1.190 1.580 1.265 1.830 ;
      RECT 1.095 1.830 1.265 3.070 ;
      RECT 0.635 2.190 0.805 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END exsel__conb_1

MACRO exsel__decap_12
  CLASS CORE SPACER ;
  FOREIGN exsel__decap_12 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.760 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 0.635 0.085 0.805 0.950 ;
      RECT 1.115 0.085 1.285 0.950 ;
      RECT 1.595 0.085 1.765 0.950 ;
      RECT 2.075 0.085 2.245 0.950 ;
      RECT 2.555 0.085 2.725 0.950 ;
      RECT 3.035 0.085 3.205 0.950 ;
      RECT 3.515 0.085 3.685 0.950 ;
      RECT 3.995 0.085 4.165 0.950 ;
      RECT 4.475 0.085 4.645 0.950 ;
      RECT 4.955 0.085 5.125 0.950 ;
      RECT 5.415 0.085 5.585 1.870 ;
      RECT 0.250 1.130 0.420 1.460 ;
      RECT 0.175 1.210 0.250 3.245 ;
      RECT 0.250 1.460 0.345 3.245 ;
      RECT 5.340 1.870 5.510 2.200 ;
      RECT 5.510 1.870 5.585 2.120 ;
      RECT 0.635 2.430 0.805 3.245 ;
      RECT 1.115 2.430 1.285 3.245 ;
      RECT 1.595 2.430 1.765 3.245 ;
      RECT 2.075 2.430 2.245 3.245 ;
      RECT 2.555 2.430 2.725 3.245 ;
      RECT 3.035 2.430 3.205 3.245 ;
      RECT 3.515 2.430 3.685 3.245 ;
      RECT 3.995 2.430 4.165 3.245 ;
      RECT 4.475 2.430 4.645 3.245 ;
      RECT 4.955 2.430 5.125 3.245 ;
      RECT 5.415 2.430 5.585 3.245 ;
      RECT 0.000 3.245 5.760 3.415 ;
  END
END exsel__decap_12

MACRO exsel__decap_3
  CLASS CORE SPACER ;
  FOREIGN exsel__decap_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 0.635 0.085 0.805 0.950 ;
      RECT 1.095 0.085 1.265 1.870 ;
      RECT 0.250 1.130 0.420 1.460 ;
      RECT 0.175 1.210 0.250 3.245 ;
      RECT 0.250 1.460 0.345 3.245 ;
      RECT 1.020 1.870 1.190 2.200 ;
      RECT 1.190 1.870 1.265 2.120 ;
      RECT 0.635 2.430 0.805 3.245 ;
      RECT 1.095 2.430 1.265 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END exsel__decap_3

MACRO exsel__decap_4
  CLASS CORE SPACER ;
  FOREIGN exsel__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 0.635 0.085 0.805 0.950 ;
      RECT 1.115 0.085 1.285 0.950 ;
      RECT 1.575 0.085 1.745 1.870 ;
      RECT 0.250 1.130 0.420 1.460 ;
      RECT 0.175 1.210 0.250 3.245 ;
      RECT 0.250 1.460 0.345 3.245 ;
      RECT 1.500 1.870 1.670 2.200 ;
      RECT 1.670 1.870 1.745 2.120 ;
      RECT 0.635 2.430 0.805 3.245 ;
      RECT 1.115 2.430 1.285 3.245 ;
      RECT 1.575 2.430 1.745 3.245 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END exsel__decap_4

MACRO exsel__decap_8
  CLASS CORE SPACER ;
  FOREIGN exsel__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 0.635 0.085 0.805 0.950 ;
      RECT 1.115 0.085 1.285 0.950 ;
      RECT 1.595 0.085 1.765 0.950 ;
      RECT 2.075 0.085 2.245 0.950 ;
      RECT 2.555 0.085 2.725 0.950 ;
      RECT 3.035 0.085 3.205 0.950 ;
      RECT 3.495 0.085 3.665 1.870 ;
      RECT 0.250 1.130 0.420 1.460 ;
      RECT 0.175 1.210 0.250 3.245 ;
      RECT 0.250 1.460 0.345 3.245 ;
      RECT 3.420 1.870 3.590 2.200 ;
      RECT 3.590 1.870 3.665 2.120 ;
      RECT 0.635 2.430 0.805 3.245 ;
      RECT 1.115 2.430 1.285 3.245 ;
      RECT 1.595 2.430 1.765 3.245 ;
      RECT 2.075 2.430 2.245 3.245 ;
      RECT 2.555 2.430 2.725 3.245 ;
      RECT 3.035 2.430 3.205 3.245 ;
      RECT 3.495 2.430 3.665 3.245 ;
      RECT 0.000 3.245 3.840 3.415 ;
  END
END exsel__decap_8

MACRO exsel__diode_2
  CLASS CORE ANTENNACELL ;
  FOREIGN exsel__diode_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN DIODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4485 ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.260 0.565 1.750 ;
    END
  END DIODE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END exsel__diode_2

MACRO exsel__fill_1
  CLASS CORE SPACER ;
  FOREIGN exsel__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END exsel__fill_1

MACRO exsel__fill_2
  CLASS CORE SPACER ;
  FOREIGN exsel__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END exsel__fill_2

MACRO exsel__fill_4
  CLASS CORE SPACER ;
  FOREIGN exsel__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END exsel__fill_4

MACRO exsel__fill_8
  CLASS CORE SPACER ;
  FOREIGN exsel__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.840 0.085 ;
      RECT 0.000 3.245 3.840 3.415 ;
  END
END exsel__fill_8

MACRO exsel__inv_1
  CLASS CORE ;
  FOREIGN exsel__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4455 ;
    PORT
      LAYER li1 ;
        RECT 0.615 0.260 0.785 3.070 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END exsel__inv_1

MACRO exsel__inv_2
  CLASS CORE ;
  FOREIGN exsel__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4950 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5445 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.260 0.805 3.070 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 1.095 0.085 1.265 0.950 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.095 2.030 1.265 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
  END
END exsel__inv_2

MACRO exsel__inv_4
  CLASS CORE ;
  FOREIGN exsel__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9900 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0890 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.260 0.805 1.580 ;
        RECT 1.595 0.260 1.765 3.070 ;
        RECT 0.635 1.580 1.595 1.750 ;
        RECT 0.635 1.750 0.805 3.070 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 1.115 0.085 1.285 0.950 ;
      RECT 2.055 0.085 2.225 0.950 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.115 2.030 1.285 3.245 ;
      RECT 2.055 2.030 2.225 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
  END
END exsel__inv_4

MACRO exsel__inv_8
  CLASS CORE ;
  FOREIGN exsel__inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.9800 ;
    PORT
      LAYER li1 ;
        RECT 0.250 1.130 0.420 1.750 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.320 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.1780 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.260 0.805 1.580 ;
        RECT 1.595 0.260 1.765 1.580 ;
        RECT 2.555 0.260 2.725 1.580 ;
        RECT 3.515 0.260 3.685 3.070 ;
        RECT 0.635 1.580 3.515 1.750 ;
        RECT 0.635 1.750 0.805 3.070 ;
        RECT 1.595 1.750 1.765 3.070 ;
        RECT 2.555 1.750 2.725 3.070 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.320 0.085 ;
      RECT 0.175 0.085 0.345 0.950 ;
      RECT 1.115 0.085 1.285 0.950 ;
      RECT 2.075 0.085 2.245 0.950 ;
      RECT 3.035 0.085 3.205 0.950 ;
      RECT 3.975 0.085 4.145 0.950 ;
      RECT 0.175 2.030 0.345 3.245 ;
      RECT 1.115 2.030 1.285 3.245 ;
      RECT 2.075 2.030 2.245 3.245 ;
      RECT 3.035 2.030 3.205 3.245 ;
      RECT 3.975 2.030 4.145 3.245 ;
      RECT 0.000 3.245 4.320 3.415 ;
  END
END exsel__inv_8

MACRO exsel__sdfxtp_1
  CLASS CORE ;
  FOREIGN exsel__sdfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 8.955 1.580 9.285 1.750 ;
        RECT 9.035 1.750 9.205 2.120 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 3.675 1.580 4.005 1.750 ;
        RECT 3.755 1.750 3.925 2.120 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 2.235 1.210 2.965 1.380 ;
        RECT 2.315 1.380 2.485 1.750 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 0.315 1.580 2.005 1.750 ;
        RECT 0.395 1.750 0.565 2.120 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.000 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 12.000 3.570 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4455 ;
    PORT
      LAYER li1 ;
        RECT 10.735 0.340 10.905 0.470 ;
        RECT 10.715 0.470 10.905 0.670 ;
        RECT 10.715 0.670 10.885 1.010 ;
        RECT 10.475 0.840 10.715 1.010 ;
        RECT 10.475 1.010 10.645 2.660 ;
        RECT 10.475 2.660 10.905 2.990 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 12.000 0.085 ;
      RECT 0.635 0.085 0.805 0.670 ;
      RECT 3.035 0.085 3.205 0.670 ;
      RECT 6.875 0.085 7.045 0.670 ;
      RECT 9.275 0.085 9.445 0.670 ;
      RECT 11.195 0.085 11.365 0.670 ;
      RECT 0.175 0.340 0.345 0.470 ;
      RECT 1.095 0.340 1.265 0.470 ;
      RECT 2.075 0.340 2.725 0.670 ;
      RECT 3.975 0.340 4.665 0.670 ;
      RECT 4.955 0.340 5.125 0.670 ;
      RECT 5.435 0.340 5.605 0.670 ;
      RECT 5.915 0.340 6.325 0.670 ;
      RECT 7.335 0.340 7.505 0.670 ;
      RECT 7.835 0.340 8.985 0.670 ;
      RECT 9.735 0.340 10.165 0.670 ;
      RECT 11.655 0.340 11.825 0.470 ;
      RECT 0.155 0.470 0.345 0.670 ;
      RECT 1.095 0.470 1.285 0.670 ;
      RECT 7.505 0.470 7.525 0.640 ;
      RECT 11.655 0.470 11.845 0.670 ;
      RECT 0.155 0.670 0.325 1.010 ;
      RECT 1.115 0.670 1.285 1.010 ;
      RECT 6.155 0.670 6.325 1.380 ;
      RECT 8.555 0.670 8.965 0.840 ;
      RECT 9.995 0.670 10.165 2.660 ;
      RECT 11.675 0.670 11.845 1.010 ;
      RECT 0.325 0.840 0.805 1.010 ;
      RECT 1.835 0.840 2.005 1.210 ;
      RECT 2.005 0.840 4.885 1.010 ;
      RECT 5.195 0.840 5.365 1.210 ;
      RECT 5.365 0.840 5.845 1.010 ;
      RECT 6.635 0.840 6.805 1.210 ;
      RECT 8.555 0.840 9.515 1.010 ;
      RECT 9.515 0.840 9.685 1.210 ;
      RECT 8.555 1.010 8.725 2.320 ;
      RECT 7.115 1.130 7.285 1.380 ;
      RECT 0.795 1.210 2.005 1.380 ;
      RECT 3.195 1.210 3.525 1.380 ;
      RECT 4.635 1.210 5.365 1.380 ;
      RECT 5.595 1.210 5.925 1.380 ;
      RECT 6.555 1.210 6.885 1.380 ;
      RECT 7.285 1.210 7.595 1.380 ;
      RECT 7.595 1.210 7.765 1.750 ;
      RECT 9.435 1.210 9.765 1.380 ;
      RECT 10.955 1.210 11.125 1.580 ;
      RECT 11.355 1.210 11.685 1.380 ;
      RECT 7.115 1.380 7.285 1.460 ;
      RECT 11.435 1.380 11.605 1.950 ;
      RECT 2.715 1.580 3.045 1.750 ;
      RECT 3.275 1.580 3.445 1.950 ;
      RECT 4.235 1.580 4.405 2.490 ;
      RECT 4.405 1.580 5.445 1.750 ;
      RECT 6.075 1.580 6.805 1.750 ;
      RECT 10.875 1.580 11.205 1.750 ;
      RECT 2.795 1.750 2.965 2.120 ;
      RECT 7.115 1.870 7.285 1.950 ;
      RECT 0.875 1.950 2.565 2.120 ;
      RECT 3.195 1.950 3.525 2.120 ;
      RECT 4.635 1.950 6.885 2.120 ;
      RECT 7.115 1.950 8.555 2.120 ;
      RECT 11.195 1.950 11.605 2.120 ;
      RECT 7.115 2.120 7.285 2.200 ;
      RECT 11.195 2.120 11.365 2.490 ;
      RECT 1.595 2.320 1.765 2.660 ;
      RECT 1.765 2.320 4.235 2.490 ;
      RECT 6.155 2.320 6.325 2.990 ;
      RECT 7.595 2.320 8.005 2.490 ;
      RECT 8.555 2.320 8.795 2.490 ;
      RECT 8.795 2.320 8.965 2.660 ;
      RECT 11.675 2.320 11.845 2.660 ;
      RECT 7.835 2.490 8.005 2.860 ;
      RECT 0.175 2.660 0.345 2.990 ;
      RECT 0.635 2.660 0.805 3.245 ;
      RECT 1.095 2.660 1.765 2.990 ;
      RECT 2.095 2.660 2.265 2.990 ;
      RECT 2.555 2.660 2.725 2.990 ;
      RECT 3.035 2.660 3.205 3.245 ;
      RECT 3.515 2.660 3.685 2.990 ;
      RECT 3.975 2.660 4.665 2.990 ;
      RECT 4.955 2.660 5.125 2.990 ;
      RECT 5.435 2.660 5.605 2.990 ;
      RECT 5.915 2.660 6.155 2.990 ;
      RECT 6.875 2.660 7.045 3.245 ;
      RECT 7.335 2.660 7.505 2.990 ;
      RECT 8.795 2.660 8.985 2.860 ;
      RECT 9.275 2.660 9.445 3.245 ;
      RECT 9.735 2.660 10.165 2.990 ;
      RECT 11.195 2.660 11.365 3.245 ;
      RECT 11.655 2.660 11.845 2.860 ;
      RECT 0.155 2.690 0.175 2.860 ;
      RECT 2.075 2.690 2.095 2.860 ;
      RECT 7.505 2.690 7.525 2.860 ;
      RECT 8.815 2.860 8.985 2.990 ;
      RECT 11.655 2.860 11.825 2.990 ;
      RECT 0.000 3.245 12.000 3.415 ;
    LAYER met1 ;
      RECT 0.605 0.440 1.805 0.670 ;
      RECT 1.805 0.440 2.035 1.040 ;
      RECT 2.495 0.440 4.205 0.670 ;
      RECT 4.205 0.440 4.435 2.290 ;
      RECT 4.895 0.440 5.185 0.670 ;
      RECT 5.375 0.440 7.585 0.670 ;
      RECT 7.775 0.440 8.065 0.670 ;
      RECT 0.605 0.670 0.835 0.810 ;
      RECT 4.925 0.670 5.155 0.810 ;
      RECT 7.805 0.670 8.035 1.040 ;
      RECT 0.575 0.810 0.865 1.040 ;
      RECT 1.055 0.810 1.555 1.040 ;
      RECT 2.035 0.810 3.245 1.040 ;
      RECT 3.245 0.810 3.475 1.180 ;
      RECT 4.655 0.810 5.395 1.040 ;
      RECT 5.615 0.810 7.805 1.040 ;
      RECT 8.285 0.810 10.205 1.040 ;
      RECT 10.205 0.810 10.435 1.180 ;
      RECT 11.615 0.810 11.905 1.040 ;
      RECT 0.605 1.040 0.835 1.410 ;
      RECT 1.325 1.040 1.555 2.660 ;
      RECT 5.165 1.040 5.395 2.290 ;
      RECT 8.285 1.040 8.515 1.410 ;
      RECT 11.645 1.040 11.875 2.290 ;
      RECT 0.835 1.180 1.075 1.410 ;
      RECT 2.735 1.180 3.025 1.410 ;
      RECT 3.215 1.180 3.505 1.410 ;
      RECT 5.395 1.180 5.905 1.410 ;
      RECT 6.095 1.180 6.385 1.410 ;
      RECT 7.085 1.180 7.315 1.780 ;
      RECT 7.315 1.180 8.285 1.410 ;
      RECT 10.205 1.180 11.645 1.410 ;
      RECT 0.845 1.410 1.075 1.920 ;
      RECT 2.765 1.410 2.995 1.780 ;
      RECT 6.125 1.410 6.355 2.290 ;
      RECT 1.775 1.550 2.065 1.780 ;
      RECT 2.995 1.550 3.505 1.780 ;
      RECT 6.575 1.550 7.085 1.780 ;
      RECT 7.535 1.550 7.825 1.780 ;
      RECT 1.805 1.780 2.035 2.150 ;
      RECT 7.565 1.780 7.795 1.920 ;
      RECT 0.815 1.920 1.105 2.150 ;
      RECT 2.035 1.920 3.025 2.150 ;
      RECT 6.575 1.920 8.045 2.150 ;
      RECT 8.045 1.920 8.275 2.520 ;
      RECT 0.845 2.150 1.075 2.520 ;
      RECT 0.125 2.290 0.355 2.660 ;
      RECT 0.355 2.290 0.845 2.520 ;
      RECT 2.045 2.290 4.435 2.520 ;
      RECT 4.925 2.290 5.155 2.660 ;
      RECT 5.155 2.290 5.395 2.520 ;
      RECT 6.095 2.290 7.825 2.520 ;
      RECT 8.275 2.290 10.225 2.520 ;
      RECT 10.445 2.290 10.675 2.890 ;
      RECT 10.675 2.290 11.425 2.520 ;
      RECT 11.615 2.290 11.905 2.520 ;
      RECT 2.045 2.520 2.275 2.660 ;
      RECT 3.965 2.520 4.195 2.660 ;
      RECT 0.095 2.660 0.385 2.890 ;
      RECT 1.055 2.660 1.555 2.890 ;
      RECT 2.015 2.660 2.305 2.890 ;
      RECT 2.495 2.660 3.745 2.890 ;
      RECT 3.935 2.660 4.225 2.890 ;
      RECT 4.895 2.660 5.185 2.890 ;
      RECT 5.375 2.660 7.585 2.890 ;
      RECT 7.775 2.660 10.445 2.890 ;
  END
END exsel__sdfxtp_1

MACRO exsel__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN exsel__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE exsel_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.795 0.040 0.875 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.460 0.040 2.540 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.155 0.085 0.325 0.505 ;
      RECT 0.155 2.780 0.325 3.245 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END exsel__tap_1

END LIBRARY
