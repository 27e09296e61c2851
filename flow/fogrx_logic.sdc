# fogrx_logic: timing constraints for the flow (flow/config.mk), sky130hd, 125 MHz, every time in ns, load in pF.
# Read by every stage of the flow, and once more by flow/post_cts.tcl with ::clock_tree_built = 1: clocks
# propagated through the built tree, and the power comparator's strobe as a generated clock (below).
current_design fogrx_logic
set fogrx_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ---- clocks
# refclk: the 125 MHz reference (specification). wclk: the word clock, ring / 5 at 625 MHz when locked.
# The two are asynchronous (the RTL crosses them by a Gray count, toggle handshakes and two-flop synchronisers).
create_clock -name refclk -period 8.0 [get_ports refclk]
create_clock -name wclk   -period 8.0 [get_ports wclk]
# refclk: a crystal reference, its jitter a few ps; 0.1 ns covers it and the tree's estimate before CTS.
# wclk: the bang-bang loop steps the ring by Kp (about 2 %, vco.kp_up in tests/cases/model_params_tt.txt) each
# half-rate period, so one word can be 2 % x 8 ns = 0.16 ns short; plus the ring's own jitter: 0.25 ns.
set_clock_uncertainty -setup 0.10 [get_clocks refclk]
set_clock_uncertainty -setup 0.25 [get_clocks wclk]
set_clock_uncertainty -hold  0.05 [get_clocks {refclk wclk}]
if {$fogrx_built} {
    set_propagated_clock [get_clocks {refclk wclk}]
}

# 5 % on every cell and net delay, early and late, at both corners (the kit's Liberty has no on-chip variation)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads
# Inputs come from the lane's CMOS outputs (demux flops, the comparator's latch, div5) or a host's flops: a
# sky130hd buf_2 is a fair stand-in for each. Outputs drive the lane's digital inputs (a few transistor gates and
# the wire to the analog, 20 fF at most) or a host's flop.
set fogrx_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $fogrx_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {refclk wclk}]
set_load 0.020 [all_outputs]
# Fanout of 10 at most (the limit OpenLane sets on sky130hd): long nets get buffered, slews stay in Liberty's tables
set_max_fanout 10 [current_design]

# ---- the words d[9:0], e[9:0] (design review R7, second review)
# The demultiplexer loads each word two ck cycles before the word clock rises; the transistor lane (run F:
# `bash .ci/run` on a clean clone of d12f314, lane bench) measured at the lane's word outputs, against the wclk
# rising edge at the logic's pin: word_setup_ps = 3007.8 / 2994.7 / 3044.8 and word_hold_ps = 4774.5 / 4795.6 /
# 4713.1 (tt / ss / ff). The words change once a word, between 4.71 ns and 5.01 ns after a wclk edge:
#   latest change  8 - 2.9947 = 5.01 ns (ss),  earliest change 4.7131 ns (ff).
# The delays count from wclk at the pin (no source latency): after the tree the flops see that edge later by
# their insertion delay, which the propagated clock adds to the capture side.
set_input_delay -clock wclk -max 5.01 [get_ports {d[*] e[*]}]
set_input_delay -clock wclk -min 4.71 [get_ports {d[*] e[*]}]

# ---- the power comparator's decision pcmp_q
# fogrx_pcmp (cells/fogrx_pcmp.spice) is a StrongARM strobed by the logic's pcmp_ck (a refclk flop, high for
# one cycle); its NOR SR latch holds q from that decision to the next. fogrx_seq reads pcmp_q at the refclk edge
# after the one that raised pcmp_ck: launch = pcmp_ck at the logic's pin, capture = the next refclk edge.
# The comparator was sized with 8 ns to decide (its header) and its decision time at mV inputs is not measured:
# it is given 6.0 ns from its strobe at the pin; the logic's part (refclk tree, flop, output and input wiring,
# setup) must fit in the other 2 ns. The latch cannot change before the strobe arrives: min 0.
if {$fogrx_built} {
    # After the tree: pcmp_ck as a clock generated from refclk through its flop (the strobe's real arrival at
    # the pin, at each corner). Not before: the tree builder stops on a clock generated at a register's output.
    create_generated_clock -name pcmp_ck -source [get_ports refclk] -divide_by 1 [get_ports pcmp_ck]
    set_input_delay -clock pcmp_ck -max 6.0 [get_ports pcmp_q]
    set_input_delay -clock pcmp_ck -min 0.0 [get_ports pcmp_q]
} else {
    # Before the tree: the same budget against refclk, the strobe's flop and output estimated at 1 ns.
    set_input_delay -clock refclk -max 7.0 [get_ports pcmp_q]
    set_input_delay -clock refclk -min 0.3 [get_ports pcmp_q]
}
# fogrx_seq takes pcmp_q into its flop pq at the second refclk edge after the strobe's edge, and reads pq a cycle
# later (rtl/fogrx_seq.sv, since 175c0f3): the latch holds q from its decision to the next strobe, 66 cycles on, so
# the path from pcmp_q is two cycles. The comparator keeps its 6.0 ns from the strobe; the logic's part gets the
# second cycle. Hold stays at the launch edge (multicycle 1 for hold).
set_multicycle_path 2 -setup -from [get_ports pcmp_q]
set_multicycle_path 1 -hold -from [get_ports pcmp_q]
# The strobe itself, as data from its refclk flop: at the pin within 6 ns of the edge, as the other controls.
set_output_delay -clock refclk -max 2.0 [get_ports pcmp_ck]
set_output_delay -clock refclk -min 0.0 [get_ports pcmp_ck]

# ---- the register port: a host's flops on refclk, half the period each way
set_input_delay  -clock refclk -max 4.0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock refclk -min 0.5 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay -clock refclk -max 4.0 [get_ports {reg_rdata[*] lock band_fail boost_unmet flags[*] state[*] \
                                                    counting err_count[*]}]
set_output_delay -clock refclk -min 0.0 [get_ports {reg_rdata[*] lock band_fail boost_unmet flags[*] state[*] \
                                                    counting err_count[*]}]

# ---- controls to the analog
# icode (wclk) moves the ring's DAC once a word at most; the DAC and ring settle a code step in vco.t_code =
# 0.93 ns (tests/cases/model_params_tt.txt, the vco bench at tt): twice that, 2.0 ns, is kept for the analog, so
# the code is at the pin 6 ns after the wclk edge and has settled inside the word (the loop delay stays two
# words). The same 2 ns is kept for the refclk codes and controls: band (the same DAC), boost, trim, pc_sel,
# pc_cal, pd_en, vco_start are read by the analog over windows of 31 cycles or more, so one cycle is a bound with
# room, and the bits of one code then differ by less than a cycle. The analog samples none of them: min 0 (no
# hold requirement beyond not changing before the edge).
set_output_delay -clock wclk   -max 2.0 [get_ports {icode[*]}]
set_output_delay -clock wclk   -min 0.0 [get_ports {icode[*]}]
set fogrx_ctl [get_ports {band[*] boost[*] trim[*] pc_sel pc_cal pd_en vco_start}]
set_output_delay -clock refclk -max 2.0 $fogrx_ctl
set_output_delay -clock refclk -min 0.0 $fogrx_ctl
# band is the sequencer's (refclk) through training and fogrx_cdr's tracked band (wclk) after lock, where it steps
# on the same wclk edge as icode: the same budget against wclk too.
set_output_delay -clock wclk   -max 2.0 -add_delay [get_ports {band[*]}]
set_output_delay -clock wclk   -min 0.0 -add_delay [get_ports {band[*]}]

# ---- crossings and the reset
# refclk <-> wclk: every crossing path is bounded by one period on its data path alone (no clock latency), no hold
# check. Not set_clock_groups: that would drop the bound, and the held data (the icode preset, sampled without a
# synchroniser while the toggle crosses; the sequencer's band into fogrx_cdr; the error-count snapshot) and the
# Gray copies (their bits' skew under one period) need it (rtl/README.md, clock-domain crossings).
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks wclk]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks refclk]
# rst_n asserts asynchronously and is released through fogrx_rsync in each domain (two flops): its path to the
# synchronisers' reset pins is bounded by a period, with no hold (removal) check on an asynchronous release.
set_input_delay -clock refclk 0.0 [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
