# ----------------------------------------------------------------------------------------------
# trimdec.tcl           Yosys script for the trim decoder
# ----------------------------------------------------------------------------------------------
# Yosys (yosys -c): rtl/trim_decoder.sv -> sg13g2 standard cells at the typical corner.
# Writes build/logic/trimdec.json and trimdec.v; synth/yosys2spice.py turns the JSON into SPICE.
# The cells chosen are listed in build/logic/trimdec.stat; the kit marks only fill, decap, antenna,
# sighold and clock-gate cells dont_use, none of which a decoder maps to.
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(TRIMDEC_LIB)]} { set lib $::env(TRIMDEC_LIB) }
set out build/logic

read_slang rtl/trim_decoder.sv --top trim_decoder
hierarchy -check -top trim_decoder
synth -top trim_decoder -flatten
dfflibmap -liberty $lib
abc -liberty $lib
# Any constant left is tied by a tie cell (none is expected: every output depends on trim).
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate
read_liberty -lib $lib
check -assert
tee -o $out/trimdec.stat stat -liberty $lib
write_json $out/trimdec.json
write_verilog -noattr $out/trimdec.v
