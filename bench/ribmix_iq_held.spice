* ------------------------------------------------------------------------
* ribmix_iq_held.spice  RIBMIX-IQ with held LO paths, noise bench only
* ------------------------------------------------------------------------

* This netlist is a testbench part and not part of the IP. A static
* divider cannot be frozen at an LO phase, so the noise bench replaces it
* by two LO paths with their own pins, one for each quad, and holds each
* at a DC level. The core, IF buffers, bias and trim pins are those of
* ribmix_iq.

.include ../spice/bias.spice
.include ../spice/lo_buffer.spice
.include ../spice/lo_driver.spice
.include ../spice/gilbert_core.spice
.include ../spice/if_buffer.spice

.subckt ribmix_iq_held vdd vss iref rfp rfn lopi loni lopq lonq ifip ifin ifqp ifqn
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5

* Bias
Xbias   iref vbn vbc vcm vbu vdd vss                      bias

* I LO path
Xloi    lopi loni clkip clkin vbn vdd vss                 lo_buffer
Xdrvi   clkip clkin logip login vbn vdd vss               lo_driver

* Q LO path
Xloq    lopq lonq clkqp clkqn vbn vdd vss                 lo_buffer
Xdrvq   clkqp clkqn logqp logqn vbn vdd vss               lo_driver

* I mixer
Xcorei  rfp rfn vcm logip login loadip loadin trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 vbn vbc vbu vdd vss taili drainip drainin gilbert_core
Xifi    loadip loadin ifip ifin vbn vdd vss               if_buffer

* Q mixer
Xcoreq  rfp rfn vcm logqp logqn loadqp loadqn trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 vbn vbc vbu vdd vss tailq drainqp drainqn gilbert_core
Xifq    loadqp loadqn ifqp ifqn vbn vdd vss               if_buffer

.ends ribmix_iq_held
