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

END LIBRARY
