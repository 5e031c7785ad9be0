# Liberty: OpenSTA warns on arcs from the macro's clock outputs

Failure: the first Liberty files declared c4 and ck250 as outputs. OpenSTA 3.1.0 printed
"Warning 1212: ... timing group from output port" for every timing group whose related pin
was one of them, which is every d setup and hold group and every q arc. The tests refuse any
warning line.

Cause: OpenSTA's reader warns whenever the related pin of a timing group has the output
direction. It still builds the arcs. c4 and ck250 are outputs of the macro, yet the d checks
and the q launches are referred to them because they are the logic's clocks.

Fix: c4 and ck250 are declared `direction : inout` with `capacitance : 0`, and a comment in
each file says that the macro only drives them. OpenSTA checks nothing else for an inout
pin, and Yosys reads both forms. cw keeps the output direction because no arc starts from it.
