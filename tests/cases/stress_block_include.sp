stress_block_include: the same bench with the cells included by the deck
.include $ROOT/stress_cells.spice
.subckt pair a b
xin a b 0 leaf
XMP b a a a sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends pair
x1 vin mid pair
.control
tran 1n 2u
.endc
.end
