VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE TinySite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END TinySite

MACRO tiny_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE TinySite ;
END tiny_inv_2

MACRO tiny_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  SIZE 0.96 BY 3.78 ;
  SITE TinySite ;
END tiny_inv

MACRO tiny_bad
  CLASS CORE ;
  SIZE 0.9x6 BY 3.78 ;
END tiny_bad

MACRO tiny_nosize
  CLASS CORE ;
  SITE TinySite ;
END tiny_nosize

END LIBRARY
