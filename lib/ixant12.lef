VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ixant12
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END ixant12

MACRO ixant12__inv_1
  CLASS CORE ;
  FOREIGN ixant12__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.210 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4702 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.255 1.235 3.485 ;
        RECT 1.065 0.255 1.235 3.820 ;
        RECT 0.820 2.810 1.235 3.820 ;
        RECT 0.820 0.255 1.235 0.925 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.390 0.000 0.560 0.895 ;
      RECT 0.390 0.225 0.560 0.895 ;
      RECT 0.390 2.840 0.560 3.850 ;
      RECT 0.390 2.840 0.560 4.080 ;
  END
END ixant12__inv_1

MACRO ixant12__inv_2
  CLASS CORE ;
  FOREIGN ixant12__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4950 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.210 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9405 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.190 1.695 2.550 ;
        RECT 0.320 2.380 0.490 3.820 ;
        RECT 1.180 2.380 1.350 3.820 ;
        RECT 0.320 1.190 1.695 1.360 ;
        RECT 0.320 2.380 1.695 2.550 ;
        RECT 0.320 0.255 0.490 1.360 ;
        RECT 1.180 0.255 1.350 1.360 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.750 0.000 0.920 0.895 ;
      RECT 0.750 0.225 0.920 0.895 ;
      RECT 0.750 2.840 0.920 3.850 ;
      RECT 0.750 2.840 0.920 4.080 ;
  END
END ixant12__inv_2

MACRO ixant12__buf_1
  CLASS CORE ;
  FOREIGN ixant12__buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1590 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.210 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5693 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.255 1.695 3.485 ;
        RECT 1.525 0.255 1.695 3.820 ;
        RECT 1.355 2.810 1.695 3.820 ;
        RECT 1.355 0.255 1.695 0.925 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.390 0.310 0.560 0.640 ;
      RECT 0.390 0.310 0.560 1.360 ;
      RECT 0.390 1.190 1.205 1.360 ;
      RECT 0.390 2.380 0.560 3.660 ;
      RECT 0.390 2.380 1.205 2.550 ;
      RECT 0.390 3.330 0.560 3.660 ;
      RECT 0.865 0.000 1.035 0.610 ;
      RECT 0.865 0.280 1.035 0.610 ;
      RECT 0.865 3.190 1.035 3.860 ;
      RECT 0.865 3.190 1.035 4.080 ;
      RECT 1.035 1.065 1.205 1.395 ;
      RECT 1.035 1.190 1.205 2.550 ;
  END
END ixant12__buf_1

MACRO ixant12__buf_2
  CLASS CORE ;
  FOREIGN ixant12__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.530 0.775 2.210 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 3.220 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9405 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.190 3.075 2.550 ;
        RECT 1.700 2.380 1.870 3.820 ;
        RECT 2.560 2.380 2.730 3.820 ;
        RECT 1.700 1.190 3.075 1.360 ;
        RECT 1.700 2.380 3.075 2.550 ;
        RECT 1.700 0.255 1.870 1.360 ;
        RECT 2.560 0.255 2.730 1.360 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.220 0.085 ;
      RECT 0.000 3.995 3.220 4.165 ;
      RECT 0.390 0.000 0.560 0.895 ;
      RECT 0.390 0.225 0.560 0.895 ;
      RECT 0.390 2.840 0.560 3.850 ;
      RECT 0.390 2.840 0.560 4.080 ;
      RECT 0.820 0.255 0.990 0.925 ;
      RECT 0.820 0.255 1.235 0.925 ;
      RECT 0.820 2.810 0.990 3.820 ;
      RECT 0.820 2.810 1.235 3.820 ;
      RECT 1.065 0.255 1.235 3.820 ;
      RECT 1.065 1.785 2.155 1.955 ;
      RECT 1.985 1.705 2.155 2.035 ;
      RECT 2.130 0.000 2.300 0.895 ;
      RECT 2.130 0.225 2.300 0.895 ;
      RECT 2.130 2.840 2.300 3.850 ;
      RECT 2.130 2.840 2.300 4.080 ;
  END
END ixant12__buf_2

MACRO ixant12__tiehi_1
  CLASS CORE ;
  FOREIGN ixant12__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2850 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.640 1.235 3.820 ;
        RECT 0.820 2.810 1.235 3.820 ;
        RECT 1.065 2.465 1.235 3.820 ;
    END
  END HI
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.390 0.000 0.560 0.895 ;
      RECT 0.390 0.225 0.560 0.895 ;
      RECT 0.390 2.840 0.560 3.850 ;
      RECT 0.390 2.840 0.560 4.080 ;
      RECT 0.605 1.705 0.775 2.035 ;
      RECT 0.605 1.705 0.990 2.035 ;
      RECT 0.820 0.255 0.990 0.925 ;
      RECT 0.820 0.255 0.990 2.035 ;
  END
END ixant12__tiehi_1

MACRO ixant12__tielo_1
  CLASS CORE ;
  FOREIGN ixant12__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1852 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.425 1.235 1.275 ;
        RECT 0.820 0.255 1.235 0.925 ;
        RECT 1.065 0.255 1.235 1.275 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.390 0.000 0.560 0.895 ;
      RECT 0.390 0.225 0.560 0.895 ;
      RECT 0.390 2.840 0.560 3.850 ;
      RECT 0.390 2.840 0.560 4.080 ;
      RECT 0.605 1.705 0.775 2.035 ;
      RECT 0.605 1.705 0.990 2.035 ;
      RECT 0.820 1.705 0.990 3.820 ;
      RECT 0.820 2.810 0.990 3.820 ;
  END
END ixant12__tielo_1

MACRO ixant12__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN ixant12__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.460 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
      RECT 0.145 0.000 0.315 0.690 ;
      RECT 0.145 3.390 0.315 4.080 ;
  END
END ixant12__tap_1

MACRO ixant12__fill_1
  CLASS CORE SPACER ;
  FOREIGN ixant12__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.460 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END ixant12__fill_1

MACRO ixant12__fill_2
  CLASS CORE SPACER ;
  FOREIGN ixant12__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 0.920 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
  END
END ixant12__fill_2

MACRO ixant12__fill_4
  CLASS CORE SPACER ;
  FOREIGN ixant12__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
  END
END ixant12__fill_4

MACRO ixant12__fill_8
  CLASS CORE SPACER ;
  FOREIGN ixant12__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 3.995 3.680 4.165 ;
  END
END ixant12__fill_8

MACRO ixant12__decap_4
  CLASS CORE SPACER ;
  FOREIGN ixant12__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.840 0.085 ;
      RECT 0.000 3.995 1.840 4.165 ;
      RECT 0.195 0.000 0.365 1.240 ;
      RECT 0.195 0.230 0.365 1.240 ;
      RECT 0.195 1.445 0.365 3.850 ;
      RECT 0.195 1.445 1.005 1.615 ;
      RECT 0.195 2.840 0.365 3.850 ;
      RECT 0.195 2.840 0.365 4.080 ;
      RECT 0.835 1.365 1.005 1.695 ;
      RECT 0.835 2.045 1.005 2.375 ;
      RECT 0.835 2.125 1.645 2.295 ;
      RECT 1.475 0.000 1.645 1.240 ;
      RECT 1.475 0.230 1.645 1.240 ;
      RECT 1.475 0.230 1.645 2.295 ;
      RECT 1.475 2.840 1.645 3.850 ;
      RECT 1.475 2.840 1.645 4.080 ;
  END
END ixant12__decap_4

MACRO ixant12__decap_8
  CLASS CORE SPACER ;
  FOREIGN ixant12__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 3.680 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.680 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.000 3.995 3.680 4.165 ;
      RECT 0.195 0.000 0.365 1.240 ;
      RECT 0.195 0.230 0.365 1.240 ;
      RECT 0.195 1.445 0.365 3.850 ;
      RECT 0.195 1.445 2.615 1.615 ;
      RECT 0.195 2.840 0.365 3.850 ;
      RECT 0.195 2.840 0.365 4.080 ;
      RECT 0.945 1.365 1.115 1.695 ;
      RECT 0.945 2.045 1.115 2.375 ;
      RECT 0.945 2.125 3.365 2.295 ;
      RECT 1.695 0.000 1.865 1.240 ;
      RECT 1.695 0.230 1.865 1.240 ;
      RECT 1.695 2.840 1.865 3.850 ;
      RECT 1.695 2.840 1.865 4.080 ;
      RECT 2.445 1.365 2.615 1.695 ;
      RECT 2.445 2.045 2.615 2.375 ;
      RECT 3.195 0.000 3.365 1.240 ;
      RECT 3.195 0.230 3.365 1.240 ;
      RECT 3.195 0.230 3.365 2.295 ;
      RECT 3.195 2.840 3.365 3.850 ;
      RECT 3.195 2.840 3.365 4.080 ;
  END
END ixant12__decap_8

MACRO ixant12__antand2_1
  CLASS CORE ;
  FOREIGN ixant12__antand2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.500 2.035 1.720 2.385 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.020 1.355 1.280 1.705 ;
        RECT 1.025 1.605 1.195 1.935 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.360 2.035 3.540 2.385 ;
        RECT 2.415 2.165 4.525 2.335 ;
        RECT 2.415 2.165 2.585 2.525 ;
        RECT 4.355 2.085 4.525 2.415 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 5.060 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5158 ;
    PORT
      LAYER li1 ;
        RECT 4.695 1.360 4.965 2.380 ;
        RECT 4.695 0.375 4.865 3.085 ;
        RECT 4.115 2.680 4.285 3.690 ;
        RECT 4.115 2.915 4.865 3.085 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.000 3.995 5.060 4.165 ;
      RECT 0.195 0.000 0.365 1.370 ;
      RECT 0.195 0.360 0.365 1.370 ;
      RECT 1.640 2.840 1.810 3.850 ;
      RECT 1.640 2.840 1.810 4.080 ;
      RECT 2.070 0.360 2.240 1.370 ;
      RECT 2.070 0.360 2.240 3.820 ;
      RECT 2.070 1.185 4.150 1.355 ;
      RECT 2.070 2.810 2.240 3.820 ;
      RECT 2.500 2.840 2.670 3.850 ;
      RECT 2.500 2.840 2.670 4.080 ;
      RECT 2.885 0.845 4.285 1.015 ;
      RECT 2.885 2.915 3.345 3.085 ;
      RECT 3.175 2.915 3.345 3.770 ;
      RECT 3.175 3.440 3.345 3.770 ;
      RECT 3.460 0.000 3.630 0.610 ;
      RECT 3.460 0.280 3.630 0.610 ;
      RECT 3.650 3.470 3.820 3.800 ;
      RECT 3.650 3.470 3.820 4.080 ;
      RECT 4.115 0.375 4.285 0.705 ;
      RECT 4.115 0.705 4.285 1.015 ;
  END
END ixant12__antand2_1

MACRO ixant12__antmaj3_1
  CLASS CORE ;
  FOREIGN ixant12__antmaj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3780 ;
    PORT
      LAYER li1 ;
        RECT 1.500 2.035 1.720 2.385 ;
        RECT 1.505 2.125 2.635 2.295 ;
        RECT 2.465 2.045 2.635 2.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3780 ;
    PORT
      LAYER li1 ;
        RECT 1.020 1.355 1.280 1.705 ;
        RECT 1.025 3.415 3.115 3.585 ;
        RECT 1.025 1.765 1.195 3.585 ;
        RECT 2.945 1.765 3.115 3.585 ;
        RECT 1.025 1.605 1.195 1.935 ;
        RECT 2.945 1.605 3.115 1.935 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.980 1.355 2.160 1.705 ;
        RECT 1.985 1.605 2.155 1.935 ;
    END
  END CIN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 5.200 2.035 5.380 2.385 ;
        RECT 4.255 2.165 6.365 2.335 ;
        RECT 4.255 2.165 4.425 2.525 ;
        RECT 6.195 2.085 6.365 2.415 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 6.900 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5158 ;
    PORT
      LAYER li1 ;
        RECT 6.535 1.360 6.805 2.380 ;
        RECT 6.535 0.375 6.705 3.085 ;
        RECT 5.955 2.680 6.125 3.690 ;
        RECT 5.955 2.915 6.705 3.085 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.900 0.085 ;
      RECT 0.000 3.995 6.900 4.165 ;
      RECT 0.195 0.000 0.365 1.370 ;
      RECT 0.195 0.360 0.365 1.370 ;
      RECT 0.635 0.275 2.930 0.445 ;
      RECT 1.640 0.615 4.160 0.785 ;
      RECT 2.120 0.955 3.410 1.125 ;
      RECT 3.480 2.840 3.650 3.850 ;
      RECT 3.480 2.840 3.650 4.080 ;
      RECT 3.910 0.310 4.080 0.640 ;
      RECT 3.910 0.310 4.080 3.820 ;
      RECT 3.910 1.185 5.990 1.355 ;
      RECT 3.910 2.810 4.080 3.820 ;
      RECT 4.340 2.840 4.510 3.850 ;
      RECT 4.340 2.840 4.510 4.080 ;
      RECT 4.725 0.845 6.125 1.015 ;
      RECT 4.725 2.915 5.185 3.085 ;
      RECT 5.015 2.915 5.185 3.770 ;
      RECT 5.015 3.440 5.185 3.770 ;
      RECT 5.300 0.000 5.470 0.610 ;
      RECT 5.300 0.280 5.470 0.610 ;
      RECT 5.490 3.470 5.660 3.800 ;
      RECT 5.490 3.470 5.660 4.080 ;
      RECT 5.955 0.375 6.125 0.705 ;
      RECT 5.955 0.705 6.125 1.015 ;
  END
END ixant12__antmaj3_1

MACRO ixant12__antxor2_1
  CLASS CORE ;
  FOREIGN ixant12__antxor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.500 2.035 1.720 2.385 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.980 1.355 2.160 1.705 ;
        RECT 1.985 1.605 2.155 1.935 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 2.420 2.035 2.640 2.385 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.020 1.355 1.280 1.705 ;
        RECT 1.025 1.605 1.195 1.935 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 4.740 2.035 4.920 2.385 ;
        RECT 3.795 2.165 5.905 2.335 ;
        RECT 3.795 2.165 3.965 2.525 ;
        RECT 5.735 2.085 5.905 2.415 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 6.440 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5158 ;
    PORT
      LAYER li1 ;
        RECT 6.075 1.360 6.345 2.380 ;
        RECT 6.075 0.375 6.245 3.085 ;
        RECT 5.495 2.680 5.665 3.690 ;
        RECT 5.495 2.915 6.245 3.085 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 3.995 6.440 4.165 ;
      RECT 0.195 0.000 0.365 1.370 ;
      RECT 0.195 0.360 0.365 1.370 ;
      RECT 0.635 0.275 2.930 0.445 ;
      RECT 1.640 0.615 3.700 0.785 ;
      RECT 3.020 2.840 3.190 3.850 ;
      RECT 3.020 2.840 3.190 4.080 ;
      RECT 3.450 0.310 3.620 0.640 ;
      RECT 3.450 0.310 3.620 3.820 ;
      RECT 3.450 1.185 5.530 1.355 ;
      RECT 3.450 2.810 3.620 3.820 ;
      RECT 3.880 2.840 4.050 3.850 ;
      RECT 3.880 2.840 4.050 4.080 ;
      RECT 4.265 0.845 5.665 1.015 ;
      RECT 4.265 2.915 4.725 3.085 ;
      RECT 4.555 2.915 4.725 3.770 ;
      RECT 4.555 3.440 4.725 3.770 ;
      RECT 4.840 0.000 5.010 0.610 ;
      RECT 4.840 0.280 5.010 0.610 ;
      RECT 5.030 3.470 5.200 3.800 ;
      RECT 5.030 3.470 5.200 4.080 ;
      RECT 5.495 0.375 5.665 0.705 ;
      RECT 5.495 0.705 5.665 1.015 ;
  END
END ixant12__antxor2_1

MACRO ixant12__antsum_1
  CLASS CORE ;
  FOREIGN ixant12__antsum_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ixant12 ;
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.500 2.035 1.720 2.385 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.980 1.355 2.160 1.705 ;
        RECT 1.985 1.605 2.155 1.935 ;
    END
  END C_N
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 2.420 2.035 2.640 2.385 ;
    END
  END P
  PIN P_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER li1 ;
        RECT 1.020 1.355 1.280 1.705 ;
        RECT 1.025 1.605 1.195 1.935 ;
    END
  END P_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 4.740 2.035 4.920 2.385 ;
        RECT 3.795 2.165 5.905 2.335 ;
        RECT 3.795 2.165 3.965 2.525 ;
        RECT 5.735 2.085 5.905 2.415 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 2.210 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.210 6.440 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5158 ;
    PORT
      LAYER li1 ;
        RECT 6.075 1.360 6.345 2.380 ;
        RECT 6.075 0.375 6.245 3.085 ;
        RECT 5.495 2.680 5.665 3.690 ;
        RECT 5.495 2.915 6.245 3.085 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 6.440 0.085 ;
      RECT 0.000 3.995 6.440 4.165 ;
      RECT 0.195 0.000 0.365 1.370 ;
      RECT 0.195 0.360 0.365 1.370 ;
      RECT 0.635 0.275 2.930 0.445 ;
      RECT 1.640 0.615 3.700 0.785 ;
      RECT 3.020 2.840 3.190 3.850 ;
      RECT 3.020 2.840 3.190 4.080 ;
      RECT 3.450 0.310 3.620 0.640 ;
      RECT 3.450 0.310 3.620 3.820 ;
      RECT 3.450 1.185 5.530 1.355 ;
      RECT 3.450 2.810 3.620 3.820 ;
      RECT 3.880 2.840 4.050 3.850 ;
      RECT 3.880 2.840 4.050 4.080 ;
      RECT 4.265 0.845 5.665 1.015 ;
      RECT 4.265 2.915 4.725 3.085 ;
      RECT 4.555 2.915 4.725 3.770 ;
      RECT 4.555 3.440 4.725 3.770 ;
      RECT 4.840 0.000 5.010 0.610 ;
      RECT 4.840 0.280 5.010 0.610 ;
      RECT 5.030 3.470 5.200 3.800 ;
      RECT 5.030 3.470 5.200 4.080 ;
      RECT 5.495 0.375 5.665 0.705 ;
      RECT 5.495 0.705 5.665 1.015 ;
  END
END ixant12__antsum_1

END LIBRARY
