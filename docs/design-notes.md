# okadrop: design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that
showed them; all are schematic runs (transistors with estimated wire loads) unless they say
otherwise.

## Benches and tools

**The line's coupled inductors stopped ngspice at the first data edge.** `signoff sim ...
link_prbs --corner tt`: "timestep too small" at 160.05 ns, the start of the first din ramp.
The same deck ran with the mutual coupling removed, or with k = 0.70, so the K-coupled
ladder (k = 0.755) was the trigger: at the breakpoint the step is cut to almost nothing and
the coupled-inductor companion matrix becomes ill-conditioned. 0.1 fF from every node to
ground (`cshunt`) cured tt but not ss_cold; `trtol = 1` (tighter truncation control) with
the 0.1 fF cured every corner. Fix: `.option cshunt=1e-16 trtol=1` in every deck that holds
the line, with the reason beside it. The line stays a coupled RLGC ladder.

**Every deck with a .control block ran its transient twice.** In batch mode ngspice runs the
netlist's analyses again after the control block; the second pass doubled the run time and
its `.meas ... param=` lines failed ("insertnumber: fails"), so signoff read no power figure.
Fix: the control block ends with `quit`.

**A measure cannot use another measure's result as its threshold.** `.meas tran t when
v(vcm)='vcm_end-0.01'` stopped ngspice ("Undefined parameter"). Fix: wake-up figures are
taken in the control block from vectors (`vecmax` over a mask of the instants out of band),
which also cannot fail silently.
