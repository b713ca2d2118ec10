# Residue amplifier time constant at ss_cold

An early version reached a gain of 4.6 at ss_cold and a time constant of 3.6 to
3.9 ns, with a settling error of 0.25 to 0.4 mV at the input (ra bench, ss_cold,
schematic). Three things add up there. The gain rises 12% from tt because the loads
are at their worst-case sheet resistance and gm/Id rises in the cold. The outputs
carry 60 to 100 fF of their own. The pmos sampling switch of the fine array loses
conductance quickly once the output common mode drops below about 0.78 V.

We raised gm/Id of the pair to about 21 at tt (L = 0.13 um keeps its source low
enough), set the tt gain to 3.75 and kept the ss_cold common mode near 0.76 V. The
time constant is now 3.14 ns and the settling error 0.10 mV (ra bench, ss_cold,
schematic), with a 24 um sampling switch in the bench.
