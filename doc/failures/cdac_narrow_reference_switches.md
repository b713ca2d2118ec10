# Narrow reference switches at ss_cold

The reference switches were cut from 0.3 um (nMOS) and 0.5 um (pMOS) per unit half to 0.18 um and 0.3 um, because settling had a large margin at the first sizing. The small groups then used devices under 0.4 um wide, whose threshold rises with narrow width. At ss_cold they left saturation late and slewed, and the top plate was still 0.9 mV off 2.2 ns after a d2 step (cdac_coarse bench, schematic).

We went back to 0.3 um and 0.5 um per unit half, which gives 0.018 mV at the same point. Trimming the 16 and 8 unit groups alone, whose fingers stay wide, is still possible.
