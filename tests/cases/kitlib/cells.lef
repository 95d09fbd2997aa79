VERSION 5.7 ;
BUSBITCHARS "[]" ;
# MACRO sd_ghost
MACRO sd_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.320 1.075 0.650 1.315 ;
    END
  END A
END sd_inv

MACRO sd_inv_4
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ; # four fingers
END sd_inv_4
END LIBRARY
