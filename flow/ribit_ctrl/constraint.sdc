# ============================================================================
# constraint.sdc -- ribit_ctrl clocks and timing exceptions
# ============================================================================

current_design ribit_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk_ref -period 20000 [get_ports clk_ref]

# The fastest ring measured runs at 126.6 MHz (top bench, ff, 1.26 V, 100 C,
# trim 3'b100, core extracted, CI run of commit b761791). Trim code 3'b111
# gives 1.1528 times the sensing current of 3'b100 in the isrc bench at the
# same corner and in the same run, which puts the ring at
# 145.9 MHz, and cco_clk is held to 1.25 times that (182.4 MHz).
create_clock -name cco_clk -period 5.481 [get_ports cco_clk]

# clock gates
# Each gate's output is its own combinational clock, so that the ripple
# stages take their latency from the gate and not through its enable.
foreach counter {a b} {
  create_generated_clock -name clock_$counter -combinational \
    -source [get_ports cco_clk] [get_pins gate_$counter.icg/GCLK]
}

# ripple stages
# Stage k is clocked by the inverted output of stage k-1, so its clock is
# the previous one divided by two and inverted. Each clock is placed on the
# stage's own clock pin. The inverter that drives it also feeds the toggle
# path and the read, which a clock on its output would cut, and a clock on
# a flop's own output stops the clock tree builder.
foreach counter {a b} {
  set master clock_$counter
  for {set stage 1} {$stage < 15} {incr stage} {
    set previous [get_pins "counter_$counter.stage\[[expr {$stage - 1}]\].bit_q*/CLK"]
    set clock_pin [get_pins "counter_$counter.stage\[$stage\].bit_q*/CLK"]
    create_generated_clock -name counter_${counter}_$stage -source $previous \
      -master_clock $master -divide_by 2 -invert $clock_pin
    set master counter_${counter}_$stage
  }
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  1000 -clock clk_ref [get_ports range]
set_output_delay 1000 -clock clk_ref [get_ports {code[*] valid}]

# rst_n is asserted asynchronously and released through a two-flop
# synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

set counter_clocks [get_clocks {clock_a clock_b counter_*}]
set cco_clocks     [get_clocks {cco_clk clock_a clock_b counter_*}]

# The idle counter is read on the falling clk_ref edge 10 us after its window
# closed, while its gate has been shut for all but the first few ns of that
# time, so the read is not timed.
set_false_path -from $counter_clocks -to [get_clocks clk_ref]

# phase and running enter the CCO domain through the first flop of a
# two-flop synchroniser. The counter clears and the range bits of a counter
# change only while the synchronised phase holds its gate shut, at least two
# cco_clk periods before it opens.
set_false_path -from [get_clocks clk_ref] -to $cco_clocks

# A counter reaches full scale only through a change of its bit 0, so its
# upper bits are steady whenever the gate's enable can change.
set_false_path -from [get_clocks counter_*] -to [get_clocks cco_clk]
