* okadrop bench settings shared by the link benches: the chip-side bias currents.
* ibias_nom: the receiver reference current into the ibias pin (architecture: 20 uA).
* itau_min / itau_nom / itau_max: the stated range of the tau programming current into
* okadrop_tau_bias (see cells/okadrop_delay.spice for what each end gives).
.param ibias_nom=20u
.param itau_min=0.05u itau_nom=0.12u itau_max=0.3u
