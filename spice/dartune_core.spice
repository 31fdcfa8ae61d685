* dartune_core: multivibrator, replica bias loop and doubler

.subckt dartune_core vdd vss vtail vswref vbias trim3 trim2 trim1 trim0 en dbl

* oscillator
xmvb vdd vss vtail vload trim3 trim2 trim1 trim0 en sp sn dartune_mvb

* swing control
* The replica drain vrep is its own port because the op-amp sits outside the replica cell.
xrep vdd vss vtail vctl vrep trim3 trim2 trim1 trim0 en vload dartune_replica
xop vdd vss vrep vswref vctl en dartune_opamp

* doubler on the capacitor plates
xdbl vdd vss vbias en sp sn dbl dartune_doubler

.ends
