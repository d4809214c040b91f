* okadrop_tx_top: the transmitter side of okadrop, pre-buffer -> delay line -> stacked switches.
* Ports: din (NRZ data from a kit standard cell), vcn vcp (tau bias pins, see okadrop_delay),
* txp txn (line near end), vdd vss.
* A level file: its blocks are the listed leaf cells; benches and okadrop_core .include it.
.subckt okadrop_tx_top din vcn vcp txp txn vdd vss
Xpre din d db vdd vss okadrop_prebuf
Xdly d db vcn vcp dd ddb vdd vss okadrop_delay
Xtx d db dd ddb txp txn vdd vss okadrop_tx
* Estimated wire loads between the blocks (removed once drawn): d and db run 30 um of met2 from
* the pre-buffer past the delay line to the data switches, about 5 fF each; dd and ddb 20 um from
* the delay line to the delay switches, about 3 fF each.
Cwd d vss 5f
Cwdb db vss 5f
Cwdd dd vss 3f
Cwddb ddb vss 3f
.ends okadrop_tx_top
