# bq_logic constraints
# Times in ps, capacitance in fF

current_design bq_logic

# Clocks
create_clock -name clk_1g6 -period 625 [get_ports clk_1g6]

# The word clock is generated on the inverter after the divider's register, because a
# generated clock on the register's own output stops the tree builder.
create_generated_clock -name clk_word -source [get_ports clk_1g6] -divide_by 2 \
    [get_pins {wordclk.word_gate/Y}]

# Jitter of the lane clock as the model states it (0.5 ps rms, 7 ps peak to peak at 1e-12), and
# 3 ps for the skew between the logic's clk_1g6 port and the 8:4 muxes' ck. Each takes a buffer
# of its own from the lane clock, which the timer does not see.
set_clock_uncertainty 10 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input edges, as a BUFx2 to BUFx4 of the kit gives them into 4 fF at SS (25 to 35 ps)
set_input_transition 30 [all_inputs]

# clk_1g6 comes from a lane clock buffer like the one at each 8:4 mux's ck, so it takes the
# 10-90% edge measured there: 6.25 ps at ss and 3.49 ps at ff (bench/ser8to4_timing.sp,
# schematic, python -m bulrush.mux_timing at commit 61fa835)
set_input_transition -max 6.3 [get_ports clk_1g6]
set_input_transition -min 3.4 [get_ports clk_1g6]

# Loads, a gate input and about 20 um of route at the flow's 0.173 fF/um
set_load 4 [all_outputs]

# Bytes into the 8:4 muxes. Bits 4 to 7 of each pin are held by latches that close on the next
# rising edge of ck, bits 1 to 3 are taken on p180 and bit 0 on p270 in the same cycle.
set bytes [get_ports {d8[*]}]
set latch_bits {}
set p180_bits {}
set p270_bits {}
for {set pin 0} {$pin < 10} {incr pin} {
    for {set bit 4} {$bit < 8} {incr bit} {
        lappend latch_bits [get_ports "d8\[[expr {8 * $pin + $bit}]\]"]
    }
    for {set bit 1} {$bit < 4} {incr bit} {
        lappend p180_bits [get_ports "d8\[[expr {8 * $pin + $bit}]\]"]
    }
    lappend p270_bits [get_ports "d8\[[expr {8 * $pin}]\]"]
}

# The mux's input, 0.18 fF at ss and 0.24 fF at ff in the same run, and the 3.5 fF of route
# that its bench puts on every bit
set_load 3.74 $bytes

# Budgets of the ports on clk_word count from the mean arrival of clk_word at the registers once
# the tree is built, because the controller core's registers take the word clock from this block.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival clk_word]

# Register port and words from the controller core, launched by its own flops. The core keeps
# 400 ps of the word clock, and the kit's DFFHQNx1 takes at least 32 ps from clock to output at FF.
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write user_word[*] check_word[*]}]
set_input_delay -max 400 {*}$word_clock $word_inputs
set_input_delay -min 30 {*}$word_clock $word_inputs

# Read data and status into the controller core. Its flops need up to 29 ps of hold for edges
# up to 40 ps (DFFHQNx1 at SS).
set core_outputs [get_ports {reg_rdata[*] ready fail}]
set_output_delay -max 400 {*}$word_clock $core_outputs
set_output_delay -min -30 {*}$word_clock $core_outputs

# No clock captures the analog controls. Bring-up and read training wait word clocks for each to
# settle before they act on it, so they only need to settle within the word clock that launches
# them, with 400 ps left for the route, and they get no hold check.
set analog_outputs [get_ports {zq_code[*] post_weight[*] trim[*] cal zq_clk zq_swap zq_half \
    rx_delay_code[*] vref_code[*] read_mode}]
set_output_delay -max 400 {*}$word_clock $analog_outputs

# Asynchronous inputs, each synchronised inside: rst_n is released through two clk_1g6 flops,
# trim_sense and zq_out enter two clk_word flops. The input delay only gives them a clock, and
# it is clk_1g6 for all three because clk_word's divider latency would count in the bound below.
set async_inputs [get_ports {rst_n trim_sense zq_out}]
set_input_delay 0 -clock clk_1g6 $async_inputs

# Exception: the asynchronous inputs are bounded to one clk_1g6 period instead of timed, so that
# each synchroniser's first flop sees a change within a cycle, and have no hold check.
set_max_delay 625 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Exception: rst_sync_n is the only path from clk_1g6 to clk_word, and it also holds the word
# clock's divider, so the first word clock edge after its release comes one clk_1g6 cycle later.
# Its removal against the clk_word edge at the same clk_1g6 edge can never occur and has no hold
# check; its recovery is still timed against the next edge.
set_false_path -hold -from [get_clocks clk_1g6] -to [get_clocks clk_word]

# The bytes are timed against the ideal clk_1g6 edge at the port, because the 8:4 muxes' ck
# leaves the lane clock beside the logic's clock port, so the logic's own tree delays the bytes.
# Each -max is 625 ps less the latest change after the launching edge of ck that the mux still
# sends, and each -min is minus the earliest change that leaves the previous byte whole, both at
# the mux's pins and from its ck. The figures are from bench/ser8to4_timing.sp (schematic),
# bisected by python -m bulrush.mux_timing at commit 61fa835, the worse of ss and ff each.

# Latched bits: latest change 607.1 ps at ss (614.5 at ff), 17.9 ps before the next edge.
# Earliest change 2.5 ps after the edge at ff (4.8 ps before it at ss).
set_output_delay -max 18 -clock clk_1g6 $latch_bits
set_output_delay -min -3 -clock clk_1g6 $latch_bits

# Bits on p180: latest change 429.7 ps at ss (444.2 at ff). Earliest change 175.4 ps before the
# launching edge at ff (191.6 at ss), which is after the previous byte's p180 edge.
set_output_delay -max 196 -clock clk_1g6 $p180_bits
set_output_delay -min 175 -clock clk_1g6 $p180_bits

# Bit 0 on p270: latest change 505.6 ps at ss (522.1 at ff). Earliest change 97.4 ps before the
# launching edge at ff (113.5 at ss).
set_output_delay -max 120 -clock clk_1g6 $p270_bits
set_output_delay -min 97 -clock clk_1g6 $p270_bits
