# Bootstrap bottom plate floating at turn-on

At the start of tracking the bottom-plate pull-down was released on the same stage that pulled pgate low. For about 100 ps the bottom plate floated while the gate load drew its share of the boost charge, so both plates of the boost capacitor dropped and the bottom plate went to -0.3 V. pgate followed it, and m_pgate_start saw 1.65 V at ff_hot (bootstrap bench, schematic).

The pull-down is now driven by a NAND of trk and the first delay stage. It switches on as soon as trk falls but releases one stage after pgate has fallen, so the bottom plate is held until m_bottom_input takes over. The boost capacitor also went from 0.5 pF to 0.75 pF, which halves the charge-sharing dip. The largest terminal voltage is now 1.45 V at ff_hot.
