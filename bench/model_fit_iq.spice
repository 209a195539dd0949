* ------------------------------------------------------------------------
* model_fit_iq.spice  Test currents of the RIBMIX-IQ model fit
* ------------------------------------------------------------------------
* AC-only currents as in model_fit.spice, one pair into each core's load
* nodes and one into each output's IF pins.

Izlip   0            xdut.loadip  dc 0 ac 0
Izlin   xdut.loadin  0            dc 0 ac 0
Izlqp   0            xdut.loadqp  dc 0 ac 0
Izlqn   xdut.loadqn  0            dc 0 ac 0
Iziip   0            ifip         dc 0 ac 0
Iziin   ifin         0            dc 0 ac 0
Iziqp   0            ifqp         dc 0 ac 0
Iziqn   ifqn         0            dc 0 ac 0
