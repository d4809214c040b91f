* okadrop_rx_top: the receiver level, okadrop_term + okadrop_rxamp + okadrop_schmitt.
* Ports: rxp rxn (line far end), rx_en (high = on), ibias (20 uA into the amplifier's mirror
* from a source that follows rx_en), rxout (NRZ), vdd vss. The termination's centre tap vcm
* stays inside. A level file, .included by the benches; the cells are listed ones.
.subckt okadrop_rx_top rxp rxn rx_en ibias rxout vdd vss
Xterm rxp rxn rx_en vcm vdd vss okadrop_term
Xamp rxp rxn ibias rx_en aop aon nbias vdd vss okadrop_rxamp
Xsch aop aon rx_en nbias rxout vdd vss okadrop_schmitt
* Estimated wire loads between the blocks (removed once the core is drawn): aop and aon 20 um
* of met2 from the amplifier to the coupling capacitors, 3 fF each; rx_en 60 um to the three
* blocks, 8 fF.
Cwaop aop vss 3f
Cwaon aon vss 3f
Cwen rx_en vss 8f
.ends okadrop_rx_top
