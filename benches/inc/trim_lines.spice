* trim_lines: the trim's nine band-qualified lines at vddd level, for the decks that drive the macro's
* control lines from sources rather than from the sequencer: tfK = tune[K], taK = tune[K] and bit a
* (900 and 700 MHz), tbK = tune[K] and bit b (700 MHz), as rtl/seq.sv decodes them. Needs trim.spice
* (tk0-tk2) and the deck's {band} and {vddd}.
Vtf0 tf0 0 {vddd*tk0}
Vtf1 tf1 0 {vddd*tk1}
Vtf2 tf2 0 {vddd*tk2}
Vta0 ta0 0 {band<1000?vddd*tk0:0}
Vta1 ta1 0 {band<1000?vddd*tk1:0}
Vta2 ta2 0 {band<1000?vddd*tk2:0}
Vtb0 tb0 0 {band<800?vddd*tk0:0}
Vtb1 tb1 0 {band<800?vddd*tk1:0}
Vtb2 tb2 0 {band<800?vddd*tk2:0}
