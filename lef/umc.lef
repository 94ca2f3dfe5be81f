VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# written by umcheck lef from the GDS; do not edit

MACRO umc_buf_2
  CLASS CORE ;
  FOREIGN umc_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.340 2.245 2.620 ;
    END
  END X
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 2.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.645 0.085 1.645 1.010 1.815 1.010 1.815 0.085 2.505 0.085 2.505 1.010 2.675 1.010 2.675 0.085 2.880 0.085 2.880 -0.085 ;
        RECT 1.115 0.340 1.285 2.620 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 2.880 3.415 2.880 3.245 2.675 3.245 2.675 1.610 2.505 1.610 2.505 3.245 1.815 3.245 1.815 1.610 1.645 1.610 1.645 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_buf_2

MACRO umc_buf_4
  CLASS CORE ;
  FOREIGN umc_buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        POLYGON 2.075 0.340 2.075 2.620 2.245 2.620 2.245 1.440 2.935 1.440 2.935 2.620 3.105 2.620 3.105 0.340 2.935 0.340 2.935 1.180 2.245 1.180 2.245 0.340 ;
    END
  END X
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.840 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.645 0.085 1.645 1.010 1.815 1.010 1.815 0.085 2.505 0.085 2.505 1.010 2.675 1.010 2.675 0.085 3.365 0.085 3.365 1.010 3.535 1.010 3.535 0.085 3.840 0.085 3.840 -0.085 ;
        RECT 1.115 0.340 1.285 2.620 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 3.840 3.415 3.840 3.245 3.535 3.245 3.535 1.610 3.365 1.610 3.365 3.245 2.675 3.245 2.675 1.610 2.505 1.610 2.505 3.245 1.815 3.245 1.815 1.610 1.645 1.610 1.645 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_buf_4

MACRO umc_clkinv_pair
  CLASS CORE ;
  FOREIGN umc_clkinv_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN CLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.462000 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.340 2.245 2.620 ;
    END
  END CLK
  PIN CLKB
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.874500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.340 1.285 2.620 ;
    END
  END CLKB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 2.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.645 0.085 1.645 1.010 1.815 1.010 1.815 0.085 2.505 0.085 2.505 1.010 2.675 1.010 2.675 0.085 2.880 0.085 2.880 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 2.880 3.415 2.880 3.245 2.675 3.245 2.675 1.610 2.505 1.610 2.505 3.245 1.815 3.245 1.815 1.610 1.645 1.610 1.645 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_clkinv_pair

MACRO umc_conb_1
  CLASS CORE ;
  FOREIGN umc_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 1.130 0.635 2.735 0.805 2.735 0.805 1.990 1.070 1.990 1.070 1.630 0.805 1.630 0.805 1.130 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.395 1.285 1.460 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.725 0.345 0.725 0.345 0.085 1.920 0.085 1.920 -0.085 ;
        POLYGON 1.330 1.660 1.330 3.245 0.000 3.245 0.000 3.415 1.920 3.415 1.920 3.245 1.500 3.245 1.500 1.660 ;
  END
END umc_conb_1

MACRO umc_fill_1
  CLASS CORE SPACER ;
  FOREIGN umc_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 0.480 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
        RECT 0.000 3.245 0.480 3.415 ;
  END
END umc_fill_1

MACRO umc_fill_2
  CLASS CORE SPACER ;
  FOREIGN umc_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 0.960 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
        RECT 0.000 3.245 0.960 3.415 ;
  END
END umc_fill_2

MACRO umc_fill_4
  CLASS CORE SPACER ;
  FOREIGN umc_fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.920 0.085 ;
        RECT 0.000 3.245 1.920 3.415 ;
  END
END umc_fill_4

MACRO umc_inv_1
  CLASS CORE ;
  FOREIGN umc_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.841500 ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.340 1.285 2.620 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.440 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.440 0.085 1.440 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 1.440 3.415 1.440 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_inv_1

MACRO umc_inv_2
  CLASS CORE ;
  FOREIGN umc_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.899250 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.340 1.285 2.620 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.545 0.085 1.545 1.010 1.715 1.010 1.715 0.085 1.920 0.085 1.920 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 1.920 3.415 1.920 3.245 1.715 3.245 1.715 1.610 1.545 1.610 1.545 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_inv_2

MACRO umc_inv_4
  CLASS CORE ;
  FOREIGN umc_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.361250 ;
    PORT
      LAYER li1 ;
        POLYGON 1.115 0.340 1.115 2.620 1.285 2.620 1.285 1.440 1.975 1.440 1.975 2.620 2.145 2.620 2.145 0.340 1.975 0.340 1.975 1.180 1.285 1.180 1.285 0.340 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 2.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.010 0.345 1.010 0.345 0.085 1.545 0.085 1.545 1.010 1.715 1.010 1.715 0.085 2.405 0.085 2.405 1.010 2.575 1.010 2.575 0.085 2.880 0.085 2.880 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 2.880 3.415 2.880 3.245 2.575 3.245 2.575 1.610 2.405 1.610 2.405 3.245 1.715 3.245 1.715 1.610 1.545 1.610 1.545 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_inv_4

MACRO umc_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN umc_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 0.480 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.155 0.085 0.155 1.090 0.325 1.090 0.325 0.085 0.480 0.085 0.480 -0.085 ;
        POLYGON 0.155 1.990 0.155 3.245 0.000 3.245 0.000 3.415 0.480 3.415 0.480 3.245 0.325 3.245 0.325 1.990 ;
  END
END umc_tap_1

END LIBRARY
