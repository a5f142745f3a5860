VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN invref_tctl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 140000 140000 ) ;
ROW ROW_0 CoreSite 20160 22680 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 20160 26460 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 20160 30240 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 20160 34020 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_4 CoreSite 20160 37800 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_5 CoreSite 20160 41580 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_6 CoreSite 20160 45360 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_7 CoreSite 20160 49140 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_8 CoreSite 20160 52920 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_9 CoreSite 20160 56700 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_10 CoreSite 20160 60480 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_11 CoreSite 20160 64260 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_12 CoreSite 20160 68040 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_13 CoreSite 20160 71820 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_14 CoreSite 20160 75600 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_15 CoreSite 20160 79380 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_16 CoreSite 20160 83160 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_17 CoreSite 20160 86940 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_18 CoreSite 20160 90720 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_19 CoreSite 20160 94500 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_20 CoreSite 20160 98280 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_21 CoreSite 20160 102060 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_22 CoreSite 20160 105840 N DO 208 BY 1 STEP 480 0 ;
ROW ROW_23 CoreSite 20160 109620 FS DO 208 BY 1 STEP 480 0 ;
ROW ROW_24 CoreSite 20160 113400 N DO 208 BY 1 STEP 480 0 ;
TRACKS X 480 DO 291 STEP 480 LAYER Metal1 ;
TRACKS Y 420 DO 333 STEP 420 LAYER Metal1 ;
TRACKS X 480 DO 291 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 333 STEP 420 LAYER Metal2 ;
TRACKS X 480 DO 291 STEP 480 LAYER Metal3 ;
TRACKS Y 420 DO 333 STEP 420 LAYER Metal3 ;
TRACKS X 480 DO 291 STEP 480 LAYER Metal4 ;
TRACKS Y 420 DO 333 STEP 420 LAYER Metal4 ;
TRACKS X 480 DO 291 STEP 480 LAYER Metal5 ;
TRACKS Y 420 DO 333 STEP 420 LAYER Metal5 ;
TRACKS X 1460 DO 61 STEP 2280 LAYER TopMetal1 ;
TRACKS Y 1460 DO 61 STEP 2280 LAYER TopMetal1 ;
TRACKS X 2000 DO 35 STEP 4000 LAYER TopMetal2 ;
TRACKS Y 2000 DO 35 STEP 4000 LAYER TopMetal2 ;
GCELLGRID X 0 DO 19 STEP 7200 ;
GCELLGRID Y 0 DO 19 STEP 7200 ;
VIAS 14 ;
    - via1_2_5000_440_1_12_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 12  ;
    - via2_3_5000_440_1_12_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 12  ;
    - via3_4_5000_440_1_12_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  + ROWCOL 1 12  ;
    - via4_5_5000_440_1_12_410_410 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 12  ;
    - via5_6_5000_440_1_5_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 610 420  + ROWCOL 1 5  ;
    - via1_2_2200_440_1_5_410_410 + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  + CUTSPACING 220 220  + ENCLOSURE 50 125 5 50  + ROWCOL 1 5  ;
    - via2_3_2200_440_1_5_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via3_4_2200_440_1_5_410_410 + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 220 220  + ENCLOSURE 50 5 5 50  + ROWCOL 1 5  ;
    - via4_5_2200_440_1_5_410_410 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 220 220  + ENCLOSURE 5 50 50 5  + ROWCOL 1 5  ;
    - via5_6_2200_440_1_2_840_840 + VIARULE viagen56 + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 100 100 470 420  + ROWCOL 1 2  ;
    - via6_7_5000_5000_2_2_1960_1960 + VIARULE viagen67 + CUTSIZE 900 900  + LAYERS TopMetal1 TopVia2 TopMetal2  + CUTSPACING 1060 1060  + ENCLOSURE 1070 500 500 1070  + ROWCOL 2 2  ;
    - via6_7_5000_2200_1_2_1960_1960 + VIARULE viagen67 + CUTSIZE 900 900  + LAYERS TopMetal1 TopVia2 TopMetal2  + CUTSPACING 1060 1060  + ENCLOSURE 1070 500 500 650  + ROWCOL 1 2  ;
    - via6_7_2200_5000_2_1_1960_1960 + VIARULE viagen67 + CUTSIZE 900 900  + LAYERS TopMetal1 TopVia2 TopMetal2  + CUTSPACING 1060 1060  + ENCLOSURE 650 500 500 1070  + ROWCOL 2 1  ;
    - via6_7_2200_2200_1_1_1960_1960 + VIARULE viagen67 + CUTSIZE 900 900  + LAYERS TopMetal1 TopVia2 TopMetal2  + CUTSPACING 1060 1060  + ENCLOSURE 650 500 500 650  ;
END VIAS
COMPONENTS 18 ;
    - _1_ sg13g2_inv_1 + PLACED ( 113280 71820 ) FS ;
    - _2_ sg13g2_nand2_2 + PLACED ( 110400 68040 ) N ;
    - _3_ sg13g2_nor2_1 + PLACED ( 111360 64260 ) FS ;
    - _4_ sg13g2_or2_1 + PLACED ( 108960 64260 ) FS ;
    - _5_ sg13g2_nand3_1 + PLACED ( 108000 68040 ) N ;
    - _6_ sg13g2_inv_1 + PLACED ( 113280 64260 ) FS ;
    - input1 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 118080 71820 ) FS ;
    - input2 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 96000 64260 ) FS ;
    - input3 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 96480 68040 ) N ;
    - output4 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 118080 64260 ) FS ;
    - output5 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 114720 64260 ) FS ;
    - output6 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 115680 71820 ) FS ;
    - output7 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 113280 68040 ) N ;
    - output8 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 115200 68040 ) N ;
    - output9 sg13g2_buf_1 + SOURCE TIMING + PLACED ( 118080 68040 ) N ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 20160 22680 ) N ;
    - FILLER_0_10 sg13g2_fill_2 + SOURCE DIST + PLACED ( 24960 22680 ) N ;
    - FILLER_0_100 sg13g2_fill_2 + SOURCE DIST + PLACED ( 68160 22680 ) N ;
END COMPONENTS
END DESIGN
