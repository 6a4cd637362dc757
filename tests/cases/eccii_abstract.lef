VERSION 5.8 ;
MACRO eccii
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN Y
    PORT
      LAYER Metal5 ;
        RECT 1.000 0.000 1.300 2.000 ;
    END
  END Y
  PIN X
    PORT
      LAYER Metal5 ;
        RECT 2.000 0.000 2.300 2.000 ;
    END
  END X
  PIN Z
    PORT
      LAYER Metal5 ;
        RECT 3.000 0.000 3.300 2.000 ;
    END
  END Z
  PIN IA1
    PORT
      LAYER Metal5 ;
        RECT 4.000 18.000 4.300 20.000 ;
    END
  END IA1
  PIN IA2
    PORT
      LAYER Metal5 ;
        RECT 5.000 18.000 5.300 20.000 ;
    END
  END IA2
  PIN IB
    PORT
      LAYER Metal5 ;
        RECT 6.000 18.000 6.300 20.000 ;
    END
  END IB
  PIN IF
    PORT
      LAYER Metal5 ;
        RECT 7.000 18.000 7.300 20.000 ;
    END
  END IF
  PIN VDD
    PORT
      LAYER Metal2 ;
        RECT 9.000 18.000 9.500 20.000 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal2 ;
        RECT 0.500 18.000 1.000 20.000 ;
    END
  END VSS
END eccii
