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
    ANTENNAGATEAREA 0.244500 ;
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
    ANTENNADIFFAREA 0.456400 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.350 2.245 2.620 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.645 0.085 1.645 1.020 1.815 1.020 1.815 0.085 2.505 0.085 2.505 1.020 2.675 1.020 2.675 0.085 2.880 0.085 2.880 -0.085 ;
        RECT 1.115 0.350 1.285 2.620 ;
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
    ANTENNAGATEAREA 0.244500 ;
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
    ANTENNADIFFAREA 0.912800 ;
    PORT
      LAYER li1 ;
        POLYGON 2.075 0.350 2.075 2.620 2.245 2.620 2.245 1.440 2.935 1.440 2.935 2.620 3.105 2.620 3.105 0.350 2.935 0.350 2.935 1.190 2.245 1.190 2.245 0.350 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.645 0.085 1.645 1.020 1.815 1.020 1.815 0.085 2.505 0.085 2.505 1.020 2.675 1.020 2.675 0.085 3.365 0.085 3.365 1.020 3.535 1.020 3.535 0.085 3.840 0.085 3.840 -0.085 ;
        RECT 1.115 0.350 1.285 2.620 ;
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
    ANTENNAGATEAREA 0.244500 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
    END
  END A
  PIN CLK
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.456400 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.350 2.245 2.620 ;
    END
  END CLK
  PIN CLKB
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 0.863900 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.350 1.285 2.620 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.645 0.085 1.645 1.020 1.815 1.020 1.815 0.085 2.505 0.085 2.505 1.020 2.675 1.020 2.675 0.085 2.880 0.085 2.880 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 2.880 3.415 2.880 3.245 2.675 3.245 2.675 1.610 2.505 1.610 2.505 3.245 1.815 3.245 1.815 1.610 1.645 1.610 1.645 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_clkinv_pair

MACRO umc_conb_1
  CLASS CORE ;
  FOREIGN umc_conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.151050 ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 1.580 0.635 1.950 0.525 1.950 0.525 2.120 0.855 2.120 0.855 1.950 0.805 1.950 0.805 1.580 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        POLYGON 1.045 0.470 1.045 0.640 1.115 0.640 1.115 1.010 1.285 1.010 1.285 0.640 1.375 0.640 1.375 0.470 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 2.400 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.680 0.085 1.680 0.720 1.850 0.720 1.850 0.085 2.400 0.085 2.400 -0.085 ;
        POLYGON 0.520 0.470 0.520 1.025 0.440 1.025 0.440 1.210 0.310 1.210 0.310 1.380 0.640 1.380 0.640 1.195 0.690 1.195 0.690 0.640 0.855 0.640 0.855 0.470 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 2.400 3.415 2.400 3.245 1.850 3.245 1.850 1.870 1.680 1.870 1.680 3.245 0.345 3.245 0.345 1.870 ;
        POLYGON 1.045 1.950 1.045 2.120 1.340 2.120 1.340 2.940 1.510 2.940 1.510 1.950 ;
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
    ANTENNAGATEAREA 0.244500 ;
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
    ANTENNADIFFAREA 0.831300 ;
    PORT
      LAYER li1 ;
        RECT 1.095 0.350 1.285 2.620 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.440 0.085 1.440 -0.085 ;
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
    ANTENNAGATEAREA 0.489000 ;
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
    ANTENNADIFFAREA 0.888350 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.350 1.285 2.620 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.545 0.085 1.545 1.020 1.715 1.020 1.715 0.085 1.920 0.085 1.920 -0.085 ;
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
    ANTENNAGATEAREA 0.978000 ;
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
    ANTENNADIFFAREA 1.344750 ;
    PORT
      LAYER li1 ;
        POLYGON 1.115 0.350 1.115 2.620 1.285 2.620 1.285 1.440 1.975 1.440 1.975 2.620 2.145 2.620 2.145 0.350 1.975 0.350 1.975 1.190 1.285 1.190 1.285 0.350 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 1.020 0.345 1.020 0.345 0.085 1.545 0.085 1.545 1.020 1.715 1.020 1.715 0.085 2.405 0.085 2.405 1.020 2.575 1.020 2.575 0.085 2.880 0.085 2.880 -0.085 ;
        POLYGON 0.175 1.610 0.175 3.245 0.000 3.245 0.000 3.415 2.880 3.415 2.880 3.245 2.575 3.245 2.575 1.610 2.405 1.610 2.405 3.245 1.715 3.245 1.715 1.610 1.545 1.610 1.545 3.245 0.345 3.245 0.345 1.610 ;
  END
END umc_inv_4

MACRO umc_nand2_1
  CLASS CORE ;
  FOREIGN umc_nand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 0.840 0.635 1.210 0.555 1.210 0.555 1.380 0.885 1.380 0.885 1.210 0.805 1.210 0.805 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.840 1.285 1.460 ;
    END
  END B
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
    ANTENNADIFFAREA 0.277200 ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 1.580 0.635 2.120 0.960 2.120 0.960 2.490 1.130 2.490 1.130 1.950 0.805 1.950 0.805 1.580 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.920 0.085 1.920 -0.085 ;
        RECT 1.250 0.470 1.580 0.640 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 1.920 3.415 1.920 3.245 1.500 3.245 1.500 1.870 1.330 1.870 1.330 3.245 0.345 3.245 0.345 1.870 ;
      LAYER met1 ;
        POLYGON 1.490 0.410 1.490 0.440 1.340 0.440 1.340 0.670 1.490 0.670 1.490 2.290 0.900 2.290 0.900 2.520 1.490 2.520 1.490 2.550 1.720 2.550 1.720 2.520 1.750 2.520 1.750 2.290 1.720 2.290 1.720 0.670 1.750 0.670 1.750 0.440 1.720 0.440 1.720 0.410 ;
  END
END umc_nand2_1

MACRO umc_nor2_1
  CLASS CORE ;
  FOREIGN umc_nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 0.840 0.635 1.210 0.555 1.210 0.555 1.380 0.885 1.380 0.885 1.210 0.805 1.210 0.805 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        POLYGON 1.115 1.130 1.115 1.210 1.080 1.210 1.080 1.580 0.635 1.580 0.635 2.120 0.805 2.120 0.805 1.750 1.250 1.750 1.250 1.460 1.285 1.460 1.285 1.130 ;
    END
  END B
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
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        POLYGON 1.115 1.950 1.115 2.860 1.765 2.860 1.765 2.690 1.285 2.690 1.285 2.120 1.580 2.120 1.580 1.950 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.330 0.085 1.330 0.720 1.500 0.720 1.500 0.085 1.920 0.085 1.920 -0.085 ;
        RECT 0.770 0.470 1.130 0.640 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 1.920 3.415 1.920 3.245 0.345 3.245 0.345 1.870 ;
      LAYER met1 ;
        POLYGON 1.250 0.410 1.250 0.440 0.900 0.440 0.900 0.670 1.250 0.670 1.250 1.920 1.220 1.920 1.220 2.150 1.250 2.150 1.250 2.180 1.480 2.180 1.480 2.150 1.510 2.150 1.510 1.920 1.480 1.920 1.480 0.670 1.510 0.670 1.510 0.440 1.480 0.440 1.480 0.410 ;
  END
END umc_nor2_1

MACRO umc_par4
  CLASS CORE ;
  FOREIGN umc_par4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.595 0.840 1.595 1.210 0.865 1.210 0.865 1.380 1.595 1.380 1.595 1.750 1.765 1.750 1.765 1.380 2.145 1.380 2.145 1.210 1.765 1.210 1.765 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.515 2.610 0.515 2.940 0.685 2.940 0.685 2.860 2.575 2.860 2.575 2.690 0.685 2.690 0.685 2.610 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 4.475 0.470 4.475 1.210 3.660 1.210 3.660 1.380 4.475 1.380 4.475 1.750 4.645 1.750 4.645 1.380 4.940 1.380 4.940 1.210 4.645 1.210 4.645 0.470 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 3.310 2.610 3.310 2.940 3.480 2.940 3.480 2.860 5.370 2.860 5.370 2.690 3.480 2.690 3.480 2.610 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 9.120 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.411600 ;
    PORT
      LAYER li1 ;
        POLYGON 7.835 0.470 7.835 0.640 8.080 0.640 8.080 0.840 7.920 0.840 7.920 1.580 7.700 1.580 7.700 2.490 8.005 2.490 8.005 2.320 7.870 2.320 7.870 1.750 8.090 1.750 8.090 1.010 8.250 1.010 8.250 0.640 8.380 0.640 8.380 0.470 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 9.120 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.120 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.160 0.085 1.160 0.720 1.330 0.720 1.330 0.085 2.970 0.085 2.970 0.720 3.140 0.720 3.140 0.085 3.955 0.085 3.955 0.720 4.125 0.720 4.125 0.085 5.765 0.085 5.765 0.720 5.935 0.720 5.935 0.085 6.750 0.085 6.750 0.720 6.920 0.720 6.920 0.085 8.560 0.085 8.560 0.720 8.730 0.720 8.730 0.085 9.120 0.085 9.120 -0.085 ;
        POLYGON 0.520 0.470 0.520 1.750 1.080 1.750 1.080 2.120 1.410 2.120 1.410 1.950 1.250 1.950 1.250 1.580 0.690 1.580 0.690 0.640 0.980 0.640 0.980 0.470 ;
        POLYGON 2.460 0.470 2.460 0.640 2.480 0.640 2.480 0.840 2.325 0.840 2.325 1.580 2.120 1.580 2.120 1.870 2.110 1.870 2.110 2.200 2.280 2.200 2.280 2.120 2.290 2.120 2.290 1.750 2.495 1.750 2.495 1.010 2.770 1.010 2.770 0.840 2.650 0.840 2.650 0.640 2.790 0.640 2.790 0.470 ;
        POLYGON 3.320 0.470 3.320 1.750 3.880 1.750 3.880 1.950 3.875 1.950 3.875 2.120 4.205 2.120 4.205 1.950 4.050 1.950 4.050 1.580 3.490 1.580 3.490 0.640 3.775 0.640 3.775 0.470 ;
        POLYGON 5.255 0.470 5.255 0.640 5.280 0.640 5.280 0.840 5.120 0.840 5.120 1.580 4.905 1.580 4.905 2.200 5.075 2.200 5.075 1.750 5.290 1.750 5.290 1.010 5.450 1.010 5.450 0.640 5.585 0.640 5.585 0.470 ;
        POLYGON 6.105 0.470 6.105 1.750 6.680 1.750 6.680 1.950 6.670 1.950 6.670 2.120 7.000 2.120 7.000 1.950 6.850 1.950 6.850 1.750 7.130 1.750 7.130 1.580 6.275 1.580 6.275 0.640 6.570 0.640 6.570 0.470 ;
        RECT 2.675 1.210 3.005 1.380 ;
        RECT 5.470 1.210 5.800 1.380 ;
        RECT 6.455 1.210 7.735 1.380 ;
        RECT 8.265 1.210 8.595 1.380 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 9.120 3.415 9.120 3.245 8.730 3.245 8.730 1.870 8.560 1.870 8.560 3.245 5.935 3.245 5.935 1.870 5.765 1.870 5.765 3.245 3.140 3.245 3.140 1.870 2.970 1.870 2.970 3.245 0.345 3.245 0.345 1.870 ;
        RECT 1.600 1.950 1.930 2.120 ;
        RECT 2.460 1.950 2.790 2.120 ;
        POLYGON 4.395 1.950 4.395 2.120 4.560 2.120 4.560 2.490 4.730 2.490 4.730 1.950 ;
        POLYGON 5.255 1.950 5.255 2.120 5.280 2.120 5.280 2.490 5.450 2.490 5.450 2.120 5.585 2.120 5.585 1.950 ;
        RECT 7.190 1.950 7.530 2.120 ;
        RECT 8.050 1.950 8.380 2.120 ;
        POLYGON 6.105 2.610 6.105 2.940 6.275 2.940 6.275 2.860 8.165 2.860 8.165 2.690 6.275 2.690 6.275 2.610 ;
      LAYER met1 ;
        POLYGON 6.450 0.780 6.450 0.810 2.540 0.810 2.540 1.040 6.420 1.040 6.420 1.410 6.450 1.410 6.450 1.440 6.680 1.440 6.680 1.410 6.710 1.410 6.710 0.810 6.680 0.810 6.680 0.780 ;
        POLYGON 8.250 1.150 8.250 1.180 8.220 1.180 8.220 1.365 7.160 1.365 7.160 1.335 6.930 1.335 6.930 1.365 6.900 1.365 6.900 1.780 6.930 1.780 6.930 1.810 7.160 1.810 7.160 1.780 7.190 1.780 7.190 1.595 8.250 1.595 8.250 1.625 8.480 1.625 8.480 1.595 8.510 1.595 8.510 1.180 8.480 1.180 8.480 1.150 ;
        RECT 0.460 1.180 2.910 1.410 ;
        RECT 3.260 1.180 5.710 1.410 ;
        POLYGON 6.075 1.890 6.075 1.920 4.845 1.920 4.845 2.150 6.075 2.150 6.075 2.660 6.045 2.660 6.045 2.890 6.075 2.890 6.075 2.920 6.305 2.920 6.305 2.890 6.335 2.890 6.335 2.660 6.305 2.660 6.305 2.150 6.335 2.150 6.335 1.920 6.305 1.920 6.305 1.890 ;
        RECT 1.700 1.920 2.710 2.150 ;
        RECT 7.300 1.920 8.310 2.150 ;
        RECT 4.500 2.290 5.510 2.520 ;
  END
END umc_par4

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
        POLYGON 0.000 -0.085 0.000 0.085 0.155 0.085 0.155 1.125 0.325 1.125 0.325 0.085 0.480 0.085 0.480 -0.085 ;
        POLYGON 0.155 1.955 0.155 3.245 0.000 3.245 0.000 3.415 0.480 3.415 0.480 3.245 0.325 3.245 0.325 1.955 ;
  END
END umc_tap_1

MACRO umc_xnor2_1
  CLASS CORE ;
  FOREIGN umc_xnor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.870 1.130 0.870 1.460 1.040 1.460 1.040 1.380 1.595 1.380 1.595 1.750 1.765 1.750 1.765 1.380 2.070 1.380 2.070 1.210 1.040 1.210 1.040 1.130 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.220500 ;
    PORT
      LAYER li1 ;
        POLYGON 2.300 1.130 2.300 1.580 2.075 1.580 2.075 1.750 2.080 1.750 2.080 1.950 1.595 1.950 1.595 2.120 2.080 2.120 2.080 2.690 1.440 2.690 1.440 2.860 2.250 2.860 2.250 1.750 2.470 1.750 2.470 1.130 ;
    END
  END B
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.235200 ;
    PORT
      LAYER li1 ;
        POLYGON 2.640 1.395 2.640 1.950 2.435 1.950 2.435 2.120 2.810 2.120 2.810 1.565 3.515 1.565 3.515 2.120 3.685 2.120 3.685 1.395 ;
    END
  END Y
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
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 3.070 0.085 3.070 0.720 3.240 0.720 3.240 0.085 3.840 0.085 3.840 -0.085 ;
        POLYGON 2.035 0.390 2.035 0.720 2.205 0.720 2.205 0.640 2.250 0.640 2.250 0.470 2.205 0.470 2.205 0.390 ;
        RECT 1.005 0.470 1.335 0.640 ;
        POLYGON 1.525 0.470 1.525 0.640 1.680 0.640 1.680 1.010 1.850 1.010 1.850 0.640 1.855 0.640 1.855 0.470 ;
        POLYGON 2.435 0.470 2.435 0.640 2.560 0.640 2.560 0.825 2.640 0.825 2.640 1.010 2.810 1.010 2.810 0.655 2.765 0.655 2.765 0.470 ;
        POLYGON 0.310 1.210 0.310 1.380 0.320 1.380 0.320 1.565 0.490 1.565 0.490 1.380 0.640 1.380 0.640 1.210 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 3.840 3.415 3.840 3.245 3.240 3.245 3.240 1.870 3.070 1.870 3.070 3.245 1.255 3.245 1.255 1.870 1.085 1.870 1.085 3.245 0.345 3.245 0.345 1.870 ;
        POLYGON 0.525 1.950 0.525 2.120 0.720 2.120 0.720 2.490 0.890 2.490 0.890 1.950 ;
        RECT 2.730 2.610 2.900 2.940 ;
      LAYER met1 ;
        POLYGON 1.010 0.410 1.010 0.440 0.980 0.440 0.980 0.670 1.010 0.670 1.010 1.920 0.660 1.920 0.660 2.520 2.020 2.520 2.020 2.705 2.050 2.705 2.050 2.735 2.280 2.735 2.280 2.705 2.670 2.705 2.670 2.890 2.700 2.890 2.700 2.920 2.930 2.920 2.930 2.890 2.960 2.890 2.960 2.475 2.930 2.475 2.930 2.445 2.700 2.445 2.700 2.475 2.310 2.475 2.310 2.290 2.280 2.290 2.280 2.260 2.050 2.260 2.050 2.290 1.270 2.290 1.270 1.920 1.240 1.920 1.240 0.670 1.270 0.670 1.270 0.440 1.240 0.440 1.240 0.410 ;
        POLYGON 3.010 0.410 3.010 0.440 2.020 0.440 2.020 0.670 3.010 0.670 3.010 1.365 2.820 1.365 2.820 1.595 3.010 1.595 3.010 1.625 3.240 1.625 3.240 1.595 3.270 1.595 3.270 1.365 3.240 1.365 3.240 0.670 3.270 0.670 3.270 0.440 3.240 0.440 3.240 0.410 ;
        RECT 1.620 0.810 2.870 1.040 ;
        POLYGON 0.290 1.335 0.290 1.365 0.260 1.365 0.260 1.595 0.290 1.595 0.290 2.660 0.260 2.660 0.260 2.890 0.290 2.890 0.290 2.920 0.520 2.920 0.520 2.890 1.670 2.890 1.670 2.660 0.520 2.660 0.520 1.595 0.550 1.595 0.550 1.365 0.520 1.365 0.520 1.335 ;
  END
END umc_xnor2_1

MACRO umc_xnor2_2
  CLASS CORE ;
  FOREIGN umc_xnor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.595 0.840 1.595 1.210 0.865 1.210 0.865 1.380 1.595 1.380 1.595 1.750 1.765 1.750 1.765 1.380 2.145 1.380 2.145 1.210 1.765 1.210 1.765 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.515 2.610 0.515 2.940 0.685 2.940 0.685 2.860 2.575 2.860 2.575 2.690 0.685 2.690 0.685 2.610 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 4.800 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.411600 ;
    PORT
      LAYER li1 ;
        POLYGON 3.445 0.470 3.445 0.640 3.480 0.640 3.480 1.950 3.445 1.950 3.445 2.120 3.775 2.120 3.775 1.950 3.650 1.950 3.650 1.010 3.685 1.010 3.685 0.840 3.650 0.840 3.650 0.640 3.775 0.640 3.775 0.470 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 4.800 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.160 0.085 1.160 0.720 1.330 0.720 1.330 0.085 2.970 0.085 2.970 0.720 3.140 0.720 3.140 0.085 4.080 0.085 4.080 0.720 4.250 0.720 4.250 0.085 4.800 0.085 4.800 -0.085 ;
        POLYGON 0.520 0.470 0.520 1.750 1.080 1.750 1.080 2.120 1.410 2.120 1.410 1.950 1.250 1.950 1.250 1.580 0.690 1.580 0.690 0.640 0.980 0.640 0.980 0.470 ;
        POLYGON 2.460 0.470 2.460 0.640 2.480 0.640 2.480 0.840 2.325 0.840 2.325 1.580 2.120 1.580 2.120 1.870 2.110 1.870 2.110 2.200 2.280 2.200 2.280 2.120 2.290 2.120 2.290 1.750 2.495 1.750 2.495 1.010 2.650 1.010 2.650 0.640 2.790 0.640 2.790 0.470 ;
        RECT 2.675 1.210 3.005 1.380 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 4.800 3.415 4.800 3.245 4.250 3.245 4.250 1.870 4.080 1.870 4.080 3.245 3.140 3.245 3.140 1.870 2.970 1.870 2.970 3.245 0.345 3.245 0.345 1.870 ;
        POLYGON 1.600 1.950 1.600 2.120 1.760 2.120 1.760 2.490 1.930 2.490 1.930 1.950 ;
        POLYGON 2.460 1.950 2.460 2.120 2.480 2.120 2.480 2.490 2.650 2.490 2.650 2.120 2.790 2.120 2.790 1.950 ;
        POLYGON 3.310 2.610 3.310 2.940 3.480 2.940 3.480 2.860 3.740 2.860 3.740 2.940 3.910 2.940 3.910 2.610 3.740 2.610 3.740 2.690 3.480 2.690 3.480 2.610 ;
      LAYER met1 ;
        RECT 0.460 1.180 2.910 1.410 ;
        POLYGON 3.280 1.890 3.280 1.920 2.060 1.920 2.060 2.150 3.280 2.150 3.280 2.660 3.250 2.660 3.250 2.890 3.280 2.890 3.280 2.920 3.510 2.920 3.510 2.890 3.540 2.890 3.540 2.660 3.510 2.660 3.510 2.150 3.540 2.150 3.540 1.920 3.510 1.920 3.510 1.890 ;
        RECT 1.700 2.290 2.710 2.520 ;
  END
END umc_xnor2_2

MACRO umc_xor2_1
  CLASS CORE ;
  FOREIGN umc_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 1.595 0.840 1.595 1.210 0.865 1.210 0.865 1.380 1.595 1.380 1.595 1.750 1.765 1.750 1.765 1.380 2.145 1.380 2.145 1.210 1.765 1.210 1.765 0.840 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.515 2.610 0.515 2.940 0.685 2.940 0.685 2.860 2.575 2.860 2.575 2.690 0.685 2.690 0.685 2.610 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.411600 ;
    PORT
      LAYER li1 ;
        POLYGON 2.460 0.470 2.460 0.640 2.480 0.640 2.480 0.840 2.325 0.840 2.325 1.580 2.120 1.580 2.120 1.870 2.110 1.870 2.110 2.200 2.280 2.200 2.280 2.120 2.290 2.120 2.290 1.750 2.495 1.750 2.495 1.010 2.725 1.010 2.725 0.840 2.650 0.840 2.650 0.640 2.790 0.640 2.790 0.470 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 3.360 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.160 0.085 1.160 0.720 1.330 0.720 1.330 0.085 2.970 0.085 2.970 0.720 3.140 0.720 3.140 0.085 3.360 0.085 3.360 -0.085 ;
        POLYGON 0.520 0.470 0.520 1.750 1.080 1.750 1.080 2.120 1.410 2.120 1.410 1.950 1.250 1.950 1.250 1.580 0.690 1.580 0.690 0.640 0.980 0.640 0.980 0.470 ;
        RECT 2.675 1.210 3.005 1.380 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 3.360 3.415 3.360 3.245 3.140 3.245 3.140 1.870 2.970 1.870 2.970 3.245 0.345 3.245 0.345 1.870 ;
        RECT 1.600 1.950 1.930 2.120 ;
        RECT 2.460 1.950 2.790 2.120 ;
      LAYER met1 ;
        RECT 0.460 1.180 2.910 1.410 ;
        RECT 1.700 1.920 2.710 2.150 ;
  END
END umc_xor2_1

MACRO umc_xor3_1
  CLASS CORE ;
  FOREIGN umc_xor3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE umc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        RECT 0.865 1.210 2.145 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 0.515 2.610 0.515 2.940 0.685 2.940 0.685 2.860 2.575 2.860 2.575 2.690 0.685 2.690 0.685 2.610 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.441000 ;
    PORT
      LAYER li1 ;
        POLYGON 3.310 2.610 3.310 2.940 3.480 2.940 3.480 2.860 5.370 2.860 5.370 2.690 3.480 2.690 3.480 2.610 ;
    END
  END C
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 6.240 3.570 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.411600 ;
    PORT
      LAYER li1 ;
        POLYGON 4.955 0.470 4.955 0.640 5.280 0.640 5.280 0.840 5.120 0.840 5.120 1.580 4.905 1.580 4.905 2.200 5.075 2.200 5.075 1.750 5.290 1.750 5.290 1.010 5.450 1.010 5.450 0.640 5.585 0.640 5.585 0.470 ;
    END
  END Y
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.400 6.240 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.240 1.400 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.720 0.345 0.720 0.345 0.085 1.160 0.085 1.160 0.720 1.330 0.720 1.330 0.085 2.970 0.085 2.970 0.720 3.140 0.720 3.140 0.085 3.955 0.085 3.955 0.720 4.125 0.720 4.125 0.085 5.765 0.085 5.765 0.720 5.935 0.720 5.935 0.085 6.240 0.085 6.240 -0.085 ;
        POLYGON 0.520 0.470 0.520 1.750 1.080 1.750 1.080 2.120 1.410 2.120 1.410 1.950 1.250 1.950 1.250 1.750 1.930 1.750 1.930 1.580 0.690 1.580 0.690 0.640 0.980 0.640 0.980 0.470 ;
        POLYGON 2.460 0.470 2.460 0.640 2.480 0.640 2.480 0.840 2.325 0.840 2.325 1.580 2.120 1.580 2.120 1.870 2.110 1.870 2.110 2.200 2.280 2.200 2.280 2.120 2.290 2.120 2.290 1.750 2.495 1.750 2.495 1.010 2.650 1.010 2.650 0.640 2.790 0.640 2.790 0.470 ;
        RECT 3.445 0.470 3.775 0.640 ;
        POLYGON 2.675 1.210 2.675 1.380 2.800 1.380 2.800 1.565 3.310 1.565 3.310 1.750 3.480 1.750 3.480 1.395 3.005 1.395 3.005 1.210 ;
        RECT 3.660 1.210 4.940 1.380 ;
        RECT 5.470 1.210 5.800 1.380 ;
        POLYGON 0.175 1.870 0.175 3.245 0.000 3.245 0.000 3.415 6.240 3.415 6.240 3.245 5.935 3.245 5.935 1.870 5.765 1.870 5.765 3.245 3.140 3.245 3.140 1.870 2.970 1.870 2.970 3.245 0.345 3.245 0.345 1.870 ;
        RECT 1.600 1.950 1.930 2.120 ;
        RECT 2.460 1.950 2.790 2.120 ;
        RECT 3.875 1.950 4.205 2.120 ;
        RECT 4.395 1.950 4.730 2.120 ;
        RECT 5.255 1.950 5.585 2.120 ;
      LAYER met1 ;
        POLYGON 4.050 0.410 4.050 0.440 3.540 0.440 3.540 0.670 4.050 0.670 4.050 1.705 3.970 1.705 3.970 1.735 3.940 1.735 3.940 2.150 3.970 2.150 3.970 2.180 4.200 2.180 4.200 2.150 4.230 2.150 4.230 1.995 4.280 1.995 4.280 1.965 4.310 1.965 4.310 1.735 4.280 1.735 4.280 1.410 5.710 1.410 5.710 1.180 4.280 1.180 4.280 0.670 4.310 0.670 4.310 0.440 4.280 0.440 4.280 0.410 ;
        RECT 2.265 1.180 3.910 1.410 ;
        RECT 1.700 1.550 3.540 1.780 ;
        RECT 1.700 1.920 2.710 2.150 ;
        RECT 4.500 1.920 5.510 2.150 ;
  END
END umc_xor3_1

END LIBRARY
