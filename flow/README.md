# flow/: the sequencer's OpenROAD flow (not built yet)

The stock OpenROAD flow for rtl/sar_ctrl.sv on sky130_fd_sc_hd comes with a later issue
(signoff/pending rows `logic`, `partdsar:spec:logic_setup`, `partdsar:spec:logic_hold`). What it
must hold, from architecture.md and the design reviews:

- STA: valid as a 50 MHz clock, clk as 1 MHz, slow and fast Liberty (CORNERS = slow fast).
- With the flow come an output register that holds D[9:0] and DONE from one conversion to the
  next, an overrun flag for a period with no DONE, and a defined state at power-up.
- DEC against the VALID edge that stores it (second review, case 1). pd_latch makes DEC final
  only a short margin before VALID rises (row cmp_dec_margin in signoff/partdsar.toml measures
  it at every corner), and that same VALID edge stores DEC in R. d_cosim's flops have no setup
  time, so only STA can see a DEC path (input buffer, bit-select logic of ten flops, setup)
  longer than that margin plus VALID's clock latency. The SDC therefore gives dec a maximum
  input delay against valid of the VALID period less the measured DEC-to-VALID margin, and a
  minimum input delay from DEC's earliest change after reset, so that setup and hold on dec are
  checked against the edge that captures it, not the next one. If setup slack is negative,
  pd_latch's VALID delay is lengthened.
- The valid-to-b delay of the routed netlist at the slow corner replaces the 1.5 ns of the
  bridges in spice/partdsar.spice.
