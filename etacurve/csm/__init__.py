"""Current-source models: static current and capacitance tables, the ngspice subcircuit and its playback."""
