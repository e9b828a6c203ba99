# EBERING logic synthesis

yosys -import

set liberty $::env(STA_LIBERTY)
set out $::env(STA_OUT)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

# Read and elaborate
read_slang {*}[lsort [glob rtl/*.sv]] --top ebering_ctrl
hierarchy -check -top ebering_ctrl
synth -top ebering_ctrl -flatten

# Refuse latches and undriven nets
check -assert
select -assert-none {t:$*latch*} {t:$_DLATCH*}

# Map flops and logic onto the kit's cells
# ABC buffers every logic fanout above the Liberty's limit of 8, flop outputs
# included, and sizes for the 20 ns period. The net from the reset synchroniser
# to every flop's reset pin never enters ABC and stays unbuffered for the flow.
yosys rename -wire -suffix _reg {t:$_*DFF*}
dfflibmap -liberty $liberty {*}$dont_use
set constraints [open $out/abc.constr w]
puts $constraints "set_driving_cell sg13g2_buf_1\nset_load 0.006"
close $constraints
abc -liberty $liberty -D 20000 -constr $out/abc.constr {*}$dont_use \
    -script {+strash;dch;map,-B,0.9;topo;stime;buffer,-p,-N,8;upsize;dnsize}
opt_clean -purge

# Tie constants to cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Write the netlist and its statistics
select -assert-none {t:$*}
tee -o $out/synth_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/ebering_ctrl.v
