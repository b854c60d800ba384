# Test input for scripts/seq_netlist.py: the pin directions of the made-up library.
VERSION 5.7 ;
MACRO tiny__inv_1
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END tiny__inv_1
MACRO tiny__dff_1
  CLASS CORE ;
  PIN D
    DIRECTION INPUT ;
  END D
  PIN CLK
    DIRECTION INPUT ;
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
  END Q_N
END tiny__dff_1
END LIBRARY
