# Operating point with a floating top plate

The first cdac_coarse testbench started with the top switch open, so the top plate was connected only through capacitors. The operating point failed at ss_cold with "timestep too small". The testbenches now start with the top switch closed, as the array is in normal operation whenever it is reset, and the top plate is first released at the sampling edge.
