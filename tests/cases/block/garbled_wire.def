# ------------------------------------------------------------------------------
# garbled_wire.def    Metal1 wire with a letter in its y, a test case
# ------------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 6720 ) ;
ROW ROW_0 adroit_site 0 0 N DO 10 BY 1 STEP 480 0 ;
ROW ROW_1 adroit_site 0 3360 FS DO 10 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - u0 ad_inv_1 + PLACED ( 0 0 ) N ;
    - u1 ad_inv_1 + PLACED ( 1920 3360 ) FS ;
    - tap0 ad_tap + FIXED ( 3840 0 ) N ;
    - fill0 ad_fill_1 + SOURCE DIST + PLACED ( 1440 0 ) N ;
    - fill1 ad_fill_1 + SOURCE DIST + PLACED ( 1920 0 ) N ;
    - fill2 ad_fill_1 + SOURCE DIST + PLACED ( 2400 0 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 240 0 ) N ;
END PINS
NETS 3 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 240 100 ) ( 240 1260 )
      NEW Metal1 ( 240 1260 ) ( 1200 * ) ;
    - n1 ( u0 Y ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal1 ( 840 420 ) ( 2280 * )
      NEW Metal1 ( 2280 420 ) ( * 3780 )
      NEW Metal1 ( 2280 3780 ) ( 3240 * )
      NEW Metal2 ( 3240 3780 ) ( 3720 * ) ;
    - n2 ( u1 Y ) + USE SIGNAL
      + ROUTED Metal1 ( 1200 2940 0 ) ( 2760 * 0 )
      NEW Metal1 ( 1200 42O ) ( 1680 * )
      NEW Metal1 ( 2760 6300 ) ( 3240 * ) ;
END NETS
END DESIGN
