* three fingers of one device, one reversed, beside a device with its own gate
.subckt pair a b g h vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=1u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=1u pre_layout=0
X3 b h vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=1u pre_layout=0
X4 b h vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.5u pre_layout=0
X5 a b cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends pair
