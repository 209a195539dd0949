* ------------------------------------------------------------------------
* model_fit.spice  Test currents of the model fit
* ------------------------------------------------------------------------
* AC-only currents, zero at DC and in transient, that the fit switches on
* one pair at a time to read a differential impedance: one into the load
* nodes of the core (with the followers and the DAC on them), one into
* the IF pins (with the IF amplifier's input on them).

Izlp    0            xdut.loadp  dc 0 ac 0
Izln    xdut.loadn   0           dc 0 ac 0
Izip    0            ifp         dc 0 ac 0
Izin    ifn          0           dc 0 ac 0
