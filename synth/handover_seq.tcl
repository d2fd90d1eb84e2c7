yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SEQ_BUILD)] ? $::env(SEQ_BUILD) : "build/seq"}]

# Probe cells carry metal on every layer, and lpflow cells need a second supply.
set dont_use {}
foreach pattern {*probe* *lpflow*} {
  lappend dont_use -dont_use $pattern
}

# READ
read_liberty -lib $liberty
read_slang rtl/handover_seq.sv --top handover_seq --best-effort-hierarchy
hierarchy -check -top handover_seq

# MAP
synth -top handover_seq -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use

# The pump clock gates were mapped on their own, so they can be merged now.
setattr -mod -unset keep_hierarchy
flatten
hierarchy -top handover_seq
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# NAME
yosys rename -enumerate -pattern u% c:*
yosys rename -enumerate -pattern n% w:*
yosys rename -unescape

# CHECK AND WRITE
check -assert -noinit
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/handover_seq.v
yosys select handover_seq
write_json -selected $out/handover_seq.json
