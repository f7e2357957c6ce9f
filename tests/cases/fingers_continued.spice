* a finger written over two lines
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u
+ w=4u l=1u
X1 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
.ends pair
