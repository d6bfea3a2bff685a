# Yosys synthesis of lna_cal onto sky130_fd_sc_hd (yosys -c flow/synth.tcl, from the repository root)
yosys -import

set ::env(TMPDIR) /tmp
if {![info exists ::env(PDK)]} { set ::env(PDK) sky130A }
set lib $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Zero-drive cells and clock gates are kept out, together with the low-power and probe cells that the
# transistor-level runs never need.
set avoid {-dont_use *_0 -dont_use *dlclkp* -dont_use *lpflow* -dont_use *probe* -dont_use *dlygate* -dont_use *clkdly*}

read_liberty -lib $lib
yosys read_slang rtl/lna_cal.sv
synth -top lna_cal -flatten

# mapping
yosys dfflibmap -liberty $lib {*}$avoid
yosys abc -liberty $lib {*}$avoid
opt_clean -purge

# clock buffer
# Every flip-flop must see one sharp CLK edge. Behind a 2 ns input edge alone, mismatch moved the
# flip-flops' switching points apart by more than a clock-to-Q delay, and the count broke.
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# constants, ports and plain wires
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

check -assert
file mkdir build/rtl

# timing for the benches
# The transistor-level deck checks the count against the RTL's own wait and slot lengths, so we copy
# them into a SPICE parameter file next to the netlist.
set source [open rtl/lna_cal.sv]
set rtl [read $source]
close $source
foreach name {WAIT_CYCLES SLOT_CYCLES} {
  if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\\d+)\\s*;" $rtl -> cycles($name)]} {
    error "rtl/lna_cal.sv: no localparam int $name = N"
  }
}
set timing [open build/rtl/lna_cal_timing.spice w]
puts $timing "* lna_cal timing from rtl/lna_cal.sv"
puts $timing ".param cal_wait_cycles=$cycles(WAIT_CYCLES) cal_slot_cycles=$cycles(SLOT_CYCLES)"
close $timing

tee -q -o build/rtl/lna_cal.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/rtl/lna_cal.v
