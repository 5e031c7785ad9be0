# logic sweep: two trainings centred 1.5 codes low by the draws at both edges

**Seen.** `make logic-sweep` on commit 9e2a644 failed 2 of its 300
trainings: ss on the long route at a code-0 phase of 410 ps (code 62 against
the reference's centre of 63.5) and ff on the short route at 330 ps (code 86
against 87.5). Every other check of both trainings passed.

**Cause.** In step 5 both common edges came out one code below the
reference's. At the lower edge a code read clean where the reference expects
0.76 (ss) and 1.48 (ff) wrong bits in the 64-bit window, which it calls
failing but which counts no error a fifth to a half of the time. At the upper
edge a code counted one wrong bit (3 errors) where the reference expects
0.009 (ss) and 0.47 (ff). Both moves go the same way, so the middle moves by
a whole code, and the rounding down of the middle adds half a code. The
bench's one-code tolerance on the centre does not carry two edges that move
together. The settle change did not cause it: the counts are the same 64 bits
a sampler, and the noise draws differ from the run before because the bench
now delays the settings by 8 ns.

**Fix.** None in the design or the bench. Both trainings stay in the sweep
as failures, recorded in `doc/logic.md`. The RTL reads each edge once, so
two edges that move together cost 1.5 codes, about 8 ps at ss and 7 ps at ff.
