* okadrop_core: transmitter and receiver of one okadrop link, drawn as one cell.
* Ports: din (NRZ in, from a standard cell), vcn vcp (tau bias pins, from the chip's bias),
* txp txn (to the line's near end), rxp rxn (from the line's far end), rx_en (receiver
* enable, high = on), ibias (20 uA receiver reference, into the pin), rxout (NRZ out, to a
* standard cell), vdd vss. The 5 mm line itself stays outside (okadrop_line, bench side).
* A level file: its blocks are the listed leaf cells, .included by the benches.
.subckt okadrop_core din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd vss
Xtx din vcn vcp txp txn vdd vss okadrop_tx_top
Xrx rxp rxn rx_en ibias rxout vdd vss okadrop_rx_top
* The wire loads from the core's pins to the line's ends and to the chip's logic are outside
* the drawn cell: the benches add them (benches/lib/okadrop_pins.spice).
.ends okadrop_core
