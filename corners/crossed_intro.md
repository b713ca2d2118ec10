# Crossed corners

Each block's shortest bench, run once at the crossings of process, supply and temperature
that the locked corners leave out, and with the passives crossed against the transistors
(`make crossed`; every block from its schematic, the fine array from its extraction). A run
that gave no figure is listed with the reason signoff printed.
