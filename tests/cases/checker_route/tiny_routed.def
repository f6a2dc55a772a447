VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 117155 117155 ) ;
COMPONENTS 19 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - FILLER_0_10 sg13g2_fill_2 + SOURCE DIST + PLACED ( 22560 18900 ) N ;
    - FILLER_10_169 sg13g2_fill_1 + SOURCE DIST + PLACED ( 98880 56700 ) N ;
    - clock_delay sg13g2_buf_1 + PLACED ( 31680 52920 ) FS ;
    - clock_root_buffer sg13g2_buf_4 + PLACED ( 19200 60480 ) FS ;
    - lane0/capture_flop sg13g2_dfrbpq_1 + PLACED ( 34080 56700 ) N ;
    - lane0/hold2 fd_dly2_1 + PLACED ( 25920 49140 ) N ;
    - lane0/hold4 fd_dly4_1 + PLACED ( 29280 49140 ) N ;
    - lane0/launch_flop sg13g2_dfrbpq_1 + PLACED ( 18720 52920 ) FS ;
    - lane0/stage_a sg13g2_inv_1 + PLACED ( 36000 60480 ) FS ;
    - lane0/stage_b sg13g2_inv_1 + PLACED ( 37440 60480 ) FS ;
    - lane0/stage_load sg13g2_inv_1 + PLACED ( 36000 64260 ) N ;
    - lane1/capture_flop sg13g2_dfrbpq_1 + PLACED ( 34080 52920 ) FS ;
    - lane1/hold2 fd_dly2_1 + PLACED ( 25440 64260 ) N ;
    - lane1/hold4 fd_dly4_1 + PLACED ( 25440 60480 ) FS ;
    - lane1/launch_flop sg13g2_dfrbpq_1 + PLACED ( 18720 56700 ) N ;
    - lane1/stage_a sg13g2_inv_1 + PLACED ( 31680 56700 ) N ;
    - lane1/stage_b sg13g2_inv_1 + PLACED ( 33600 60480 ) FS ;
    - lane1/stage_load sg13g2_inv_1 + PLACED ( 33120 64260 ) N ;
END COMPONENTS
END DESIGN
