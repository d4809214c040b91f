* okadrop_pins: estimated wire loads on okadrop_core's pins, outside the drawn cell, as plain
* lines for the link benches to .include (the core's instance is Xdut; its pins are the
* bench's nets din, txp, txn, rxp, rxn, rx_en, rxout). txp/txn and rxp/rxn: 15 um of met4 to the
* met5 line's ends, about 3 fF each; din, rx_en, rxout: 20 um of met2 to the standard-cell
* side, about 3 fF each.
Cwtxp txp 0 3f
Cwtxn txn 0 3f
Cwrxp rxp 0 3f
Cwrxn rxn 0 3f
Cwdin din 0 3f
Cwen rx_en 0 3f
Cwout rxout 0 3f
