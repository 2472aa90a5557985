# Model: an edge lost in the delay line at code 63 (ss)

Seen: at ss the model bench ended with "strobe: an edge is lost between xdqs.xdl.n17 and
xdqs.dl". At code 63 the delay line takes about 380 ps at ss; the second edge measured after the
code's switch had not left the line when the run stopped 500 ps after the switch.

Fix (model/strobe.py): the run goes on 650 ps after the switch; the edges measured at code 63 are
those entering the line 30 to 155 ps after it.
