VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO small_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      CLASS CORE ;
      LAYER Metal1 ;
        RECT 0.1 0.1 0.3 0.3 ;
    END
  END A
END small_buf

MACRO small_decap
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
END small_decap

END LIBRARY
