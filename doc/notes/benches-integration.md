# Transient integration in the benches

The first transient runs of the up path used ngspice's default trapezoidal integration, and the current entering `iref` drifted slowly through long runs although nothing in the circuit moved. The drift is numerical: trapezoidal integration rings on the stiff `vgn` and `vgp` lines, whose large gate capacitance sits behind high impedances.

Every transient bench (`wake`, `ramp`, `sleep` and `macro`) therefore sets `.option method=gear`, which damps that ringing. The `dc`, `supply`, `stab`, `noise` and `compliance` benches have no transient and keep the defaults.
