# Bootstrap delay line overshoot

The delay line that enables the second discharge step was first built from inverters with 0.4 um channels. Their gate-drain capacitance coupled each fast input edge onto the weakly driven output, which rose to 1.61 V and fell below ground at ff_hot (bootstrap bench, schematic), so the delay devices failed the 1.5 V terminal limit although they only carry logic levels.

We now use minimum inverters loaded by 10 fF MIM capacitors. The delay is about the same and the nodes stay within 0.1 V of the rails.
