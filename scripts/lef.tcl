# LEF abstract of the core's top cell, run in build/layout
gds readonly true
gds read lna_top.gds
load lna_top
lef write lna_top -hide
quit -noprompt
