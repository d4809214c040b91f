* okadrop_rx_top: the receiver level, okadrop_term + okadrop_rxamp + okadrop_schmitt.
* Ports: rxp rxn (line far end), rx_en (high = on), ibias (20 uA into the amplifier's mirror
* from a source that follows rx_en), rxout (NRZ), vdd vss. The termination's centre tap vcm
* stays inside. A level file, .included by the benches; the cells are listed ones.
.subckt okadrop_rx_top rxp rxn rx_en ibias rxout vdd vss
Xterm rxp rxn rx_en vcm vdd vss okadrop_term
Xamp rxp rxn ibias rx_en aop aon nbias vdd vss okadrop_rxamp
Xsch aop aon rx_en nbias rxout vdd vss okadrop_schmitt
* Wire load for the schematic benches (left out of the LVS netlist), the drawn figure of the
* core's extraction (signoff extract signoff/okadrop_core.toml okadrop_core, the net's wiring
* summed to vss): rx_en 51.9 fF, the core's enable routing to the three blocks. aop's and aon's
* wiring is in okadrop_rxamp.
Cwen rx_en vss 51.9f
.ends okadrop_rx_top
