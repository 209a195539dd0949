* ------------------------------------------------------------------------
* nodeset_iq.spice  Latched starting guess for the divider's ring
* ------------------------------------------------------------------------
* The ring has a symmetric DC state beside its two latched ones, and the
* operating point often fails to converge near it, after a transient in
* the same session or at -20 C. Every bench but the divider's start-up
* bench therefore starts Newton from one latched state. The operating
* point is still solved, since a node set is only a starting guess, and
* with the LO pins held at DC it can still land in the symmetric state,
* which the model bench breaks with a current in its start sources.

.nodeset v(xdut.divip)={vdd} v(xdut.divin)={vdd-0.6} v(xdut.divqp)={vdd} v(xdut.divqn)={vdd-0.6}
