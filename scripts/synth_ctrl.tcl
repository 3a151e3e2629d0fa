yosys -import

set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set liberty $::env(PDK_ROOT)/$kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/ctrl

# Cells with extra supply pins, probes and delay lines stay out of the mapping:
# the SPICE converter ties only VPWR, VPB, VGND and VNB.
set dont_use {}
foreach pattern {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*} {
  lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

# READ
read_liberty -lib $liberty
read_slang -j 1 --top joitap_ctrl rtl/joitap_ctrl.sv
hierarchy -check -top joitap_ctrl

# GENERIC SYNTHESIS
synth -top joitap_ctrl -flatten

# TECHNOLOGY MAPPING
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# TIES AND BUFFERS
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# CHECKS
check -assert -noinit
hierarchy -check
tee -o $out_dir/joitap_ctrl.stat stat -liberty $liberty

# OUTPUT
write_verilog -noattr -noexpr -nohex -nodec $out_dir/joitap_ctrl.v
