# seq onto sg13g2_stdcell, for the transistor benches
# The typical Liberty is enough here, since the benches time the cells from their transistors.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang rtl/seq.sv
yosys synth -top seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# constants from tie cells, single-bit port names
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

yosys write_verilog -noattr build/rtl/seq_mapped.v
