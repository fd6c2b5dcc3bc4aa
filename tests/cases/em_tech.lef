# electromigration test LEF, made-up round numbers
VERSION 5.7 ;
BUSBITCHARS "[]" ;

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.17 ;
END li1

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  DCCURRENTDENSITY AVERAGE 2.0 ; # mA/um
  ACCURRENTDENSITY RMS 4.0 ; # mA/um
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  DCCURRENTDENSITY AVERAGE 0.25 ; # mA a cut
END via

LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.0 ;
  ACCURRENTDENSITY RMS 4.0 ;
END met2

LAYER via2
  TYPE CUT ;
  WIDTH 0.2 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.3 ;
  DCCURRENTDENSITY AVERAGE 5.0 ; # mA/um
  ACCURRENTDENSITY RMS 10.0 ; # mA/um
END met3

LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via3

LAYER met4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE
    4.0 ;
  ACCURRENTDENSITY RMS 8.0 ;
END met4

# a via whose LAYER lines must not open layer blocks
VIA M3M4_TEST DEFAULT
  LAYER met3 ;
    RECT -0.19 -0.19 0.19 0.19 ;
  LAYER via3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met4 ;
    RECT -0.165 -0.165 0.165 0.165 ;
END M3M4_TEST

END LIBRARY
