* okadrop_core: transmitter and receiver of one okadrop link, drawn as one cell.
* Ports: din (NRZ in, from a standard cell), vcn vcp (tau bias pins, from the chip's bias),
* txp txn (to the line's near end), rxp rxn (from the line's far end), rx_en (receiver
* enable, high = on), ibias (20 uA receiver reference, into the pin), rxout (NRZ out, to a
* standard cell), vdd vss. The 5 mm line itself stays outside (okadrop_line, bench side).
* A level file: its blocks are the listed leaf cells, .included by the benches.
.subckt okadrop_core din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd vss
Xtx din vcn vcp txp txn vdd vss okadrop_tx_top
Xrx rxp rxn rx_en ibias rxout vdd vss okadrop_rx_top
* Estimated wire loads from the core's pins to the pads of the line and the chip's logic:
* txp/txn and rxp/rxn 15 um of met4 to the met5 line ends, about 3 fF each;
* din, rx_en, rxout 20 um of met2 to the standard-cell side, about 3 fF each.
Cwtxp txp vss 3f
Cwtxn txn vss 3f
Cwrxp rxp vss 3f
Cwrxn rxn vss 3f
Cwdin din vss 3f
Cwen rx_en vss 3f
Cwout rxout vss 3f
.ends okadrop_core
