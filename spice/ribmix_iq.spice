* ------------------------------------------------------------------------
* ribmix_iq.spice  RIBMIX-IQ quadrature mixer pair top level
* ------------------------------------------------------------------------

.include bias.spice
.include lo_buffer.spice
.include lo_divider.spice
.include lo_driver.spice
.include gilbert_core.spice
.include if_buffer.spice

.subckt ribmix_iq vdd vss iref rfp rfn lop lon ifip ifin ifqp ifqn
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5

* Bias and LO path
Xbias   iref vbn vbc vcm vbu vdd vss                      bias
Xlo     lop lon clkp clkn vbn vdd vss                     lo_buffer
Xdiv    clkp clkn divip divin divqp divqn vbn vdd vss     lo_divider
Xdrvi   divip divin logip login vbn vdd vss               lo_driver
Xdrvq   divqp divqn logqp logqn vbn vdd vss               lo_driver

* I mixer
Xcorei  rfp rfn vcm logip login loadip loadin trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 vbn vbc vbu vdd vss taili drainip drainin gilbert_core
Xifi    loadip loadin ifip ifin vbn vdd vss               if_buffer

* Q mixer
Xcoreq  rfp rfn vcm logqp logqn loadqp loadqn trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 vbn vbc vbu vdd vss tailq drainqp drainqn gilbert_core
Xifq    loadqp loadqn ifqp ifqn vbn vdd vss               if_buffer

.ends ribmix_iq
