# Bootstrap cascode node left floating

With the boosted gate high, the node between m_cascode and m_discharge floated and settled near vdda minus the threshold of m_cascode. At ss_cold that threshold is large, so the node sat near 0.6 V and m_cascode carried 1.48 V from drain to source (bootstrap bench, schematic), just under the 1.5 V limit.

A weak pMOS keeper (0.15 um by 1 um) now holds the node at vdda until the late discharge enable rises. The keeper is weak because it briefly fights m_gate_down at the start of hold.
