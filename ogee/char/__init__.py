"""ngspice characterisation."""
