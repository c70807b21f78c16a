set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer

# Clock gates, the bus keeper and the larger flop stay out of the mapping
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/gcdac_sequencer.sv --top gcdac_sequencer
yosys hierarchy -check -top gcdac_sequencer

# GENERIC SYNTHESIS
yosys synth -top gcdac_sequencer -flatten
yosys splitnets
yosys rename -wire t:*DFF*

# MAPPING
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# A port joined straight to another net gets a buffer, so the netlist holds no assign.
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert -noinit -mapped

# OUTPUT
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/gcdac_sequencer.v
