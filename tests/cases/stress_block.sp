stress_block: a block bench with its own subcircuit over the cells' leaf, no fixture
.subckt pair a b
xin a b 0 leaf
XMP b a a a sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends pair
V1 vin 0 PWL(0 0 1u 3.3 2u 3.7)
x1 vin mid pair
XMT mid vin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 mid 0 cap_cmim w=1u l=1u m=1
.control
set num_threads=1
save v(mid)
tran 1n 2u
.endc
.end
