VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 4760 ) ;
ROW ROW_0 inlat7t 0 0 N DO 6 BY 1 STEP 460 0 ;
ROW ROW_1 inlat7t 0 2380 FS DO 6 BY 1 STEP 460 0 ;
VIAS 1 ;
    - via_480x480 + VIARULE M1M2_PR + CUTSIZE 150 150 + LAYERS met1 via met2 + CUTSPACING 170 170 + ENCLOSURE 165 165 165 165 + ROWCOL 1 1 ;
END VIAS
COMPONENTS 3 ;
    - tap0 inlat__tap_1 + PLACED ( 0 0 ) N ;
    - drive0 inlat__rdrv_1 + PLACED ( 460 0 ) N ;
    - drive1 inlat__rdrv_1 + PLACED ( 460 2380 ) FS ;
END COMPONENTS
PINS 3 ;
    - RBL + NET RBL + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -700 ) ( 140 700 )
        + PLACED ( 2530 4060 ) N ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -240 -240 ) ( 240 240 )
        + FIXED ( 1380 240 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met1 ( -240 -240 ) ( 240 240 )
        + FIXED ( 240 2380 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 2760 0 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 0 4760 ) ( 2760 4760 )
      NEW met2 480 + SHAPE STRIPE ( 1380 0 ) ( 1380 4760 )
      NEW met2 0 + SHAPE STRIPE ( 1380 0 ) via_480x480
      NEW met2 0 + SHAPE STRIPE ( 1380 4760 ) via_480x480 ;
    - VPWR ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 2380 ) ( 2760 2380 ) ;
END SPECIALNETS
NETS 1 ;
    - RBL ( PIN RBL ) ( drive0 Z ) ( drive1 A )
      + ROUTED met1 ( 2410 1000 ) ( 2530 1000 ) M1M2_PR
      NEW met2 ( 2530 1000 ) ( 2530 4060 )
      NEW met2 ( 2530 3200 ) M1M2_PR
      NEW met1 ( 2530 3200 ) ( 2070 3200 ) L1M1_PR_MR
      NEW li1 ( 2410 1000 ) L1M1_PR_MR ;
END NETS
END DESIGN
