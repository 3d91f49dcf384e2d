# Design notes

Every design failure met on the way, a few lines each: what failed, its cause, the fix.

## Sequencer and co-simulation

- **Differential measure in the ramp read-out.** `meas tran vd find v(vinp_src,vinn_src)` failed
  with "no such vector": ngspice's `meas` takes no two-node form. Fix: two `find`s on the single
  nodes and a subtraction (benches/adc.inc).
- **A missing DONE read as a perfect run.** The first ideal-analog deck printed
  `seq_err_codes = 0` and `seq_conv_ns = 0` when DONE never came. Cause: measured values were
  not preset, and a failed measure left nothing to count. Fix: every measured value is preset,
  a missing DONE counts as a wrong code, and conversion time is printed only when every
  conversion finished (tests/cases/seq_ideal.sp). The whole-ADC decks let the failed measure
  void the run instead, so the rows have no value.
- **vlnggen's library name.** vlnggen names the library after the first `.v` file and falls
  back to `verilated.so` for a `.sv`: the d_cosim wrapper is `rtl/sar_ctrl_cosim.v`, listed
  first. vlnggen exits 0 when Verilator fails, so the Makefile checks that the `.so` exists.
- **`>` in `.control`.** `let code = 512*(b9 > vh)` is read as output redirection. Fix: `gt`.
