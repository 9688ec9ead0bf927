# Synthesis of the sequencer to sg13g2_stdcell
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq
if {[info exists ::env(SEQ_DIR)]} { set out $::env(SEQ_DIR) }

read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten

# no latches, before and after mapping
select -assert-none {t:$_DLATCH*}

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants from tie cells, and no assign between nets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -noinit
select -assert-none t:sg13g2_dlh* t:sg13g2_dll*
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/seq.body.v

# the co-simulation needs a timescale on the top module
set body [open $out/seq.body.v r]
set netlist [open $out/seq.v w]
puts $netlist "`timescale 1ns / 1ps"
puts -nonewline $netlist [read $body]
close $body
close $netlist
file delete $out/seq.body.v
