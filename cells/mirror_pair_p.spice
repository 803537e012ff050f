* Matched pMOS pair with end dummies

.subckt mirror_pair_p DA GA DB GB S B
XMA DA GA S B sg13_lv_pmos w=2u l=2u ng=1
XMB DB GB S B sg13_lv_pmos w=2u l=2u ng=1
XMDUMMY1 S S S B sg13_lv_pmos w=2u l=2u ng=1
XMDUMMY2 S S S B sg13_lv_pmos w=2u l=2u ng=1
.ends
