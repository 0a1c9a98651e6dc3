"""ngspice benches of the sample-and-hold cells."""
