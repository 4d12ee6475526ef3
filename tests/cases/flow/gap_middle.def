# ---------------------------------------------------------------------------
# gap_middle.def -- ROW_1 missing one site in the middle
# ---------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7000 10920 ) ;

ROW ROW_0 ed_hv_site 1000    0 N  DO 10 BY 1 STEP 500 0 ;
ROW ROW_1 ed_hv_site 1000 5460 FS DO 10 BY 1 STEP 500 0 ;

COMPONENTS 11 ;
    - tap_0  ed_hv_tap   + PLACED ( 1000    0 ) N ;
    - inv_0  ed_hv_inv_1 + PLACED ( 2000    0 ) N ;
    - inv_1  ed_hv_inv_1 + PLACED ( 3500    0 ) N ;
    - fill_0 ed_hv_fill  + PLACED ( 5000    0 ) N ;
    - fill_1 ed_hv_fill  + PLACED ( 5500    0 ) N ;
    - fill_2 ed_hv_fill  + PLACED ( 5500 5460 ) FS ;
    - fill_3 ed_hv_fill  + PLACED ( 5000 5460 ) FS ;
    - tap_1  ed_hv_tap   + PLACED ( 3500 5460 ) FS ;
    - inv_2  ed_hv_inv_1 + PLACED ( 2000 5460 ) FS ;
    - fill_5 ed_hv_fill  + PLACED ( 1500 5460 ) FS ;
    - fill_6 ed_hv_fill  + PLACED ( 1000 5460 ) FS ;
END COMPONENTS

END DESIGN
