# fractionswing: our double-height SITE (two sky130_fd_sc_hd rows)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE fs_dsl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END fs_dsl
END LIBRARY
