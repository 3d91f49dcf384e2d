# cmp_noise, attempt 1: more gm/Id in the input pair

The noise bench's own breakdown at ff_hot (ngspice .noise with noisedebug, schematic) put 617 of
the 621 uV rms above 1 MHz, almost all of it the input pair's channel thermal noise: the pair at
W/L = 4/2 runs near strong inversion at the race's bias (gm/Id about 5 at ff_hot). The pair was
redrawn at W/L = 8/1, the same 8 um2 of gate (the same Vth matching), four times the W/L.

Schematic, signoff sim with the comparator benches of commit 89e2cc2:
- W/L 8/1, trim units and bias diode 0.42/2: noise 490 uV at ff_hot, 358 uV at tt; but the trim
  step fell to 0.64-0.95 mV at ss_cold (the step is the trim's charge over gm) and trim_cover
  missed by 0.33 mV on 2 of 30 samples. Not kept.
- W/L 8/1, trim units and bias diode 0.42/4 (twice the unit's channel charge): noise 490 uV at
  ff_hot; ss_cold step 1.34-1.66 mV, least cover 3.85 mV, offset after trim 0.62 mV; ff_hot
  step 2.41-2.91 mV, least cover 10.5 mV, offset after trim 1.25 mV; decision 6.32 ns at
  ss_cold, energy 303 fJ and input capacitance 31.2 fF at tt.
