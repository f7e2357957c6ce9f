* a finger without its source area
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u ps=4u w=4u l=1u
.ends pair
