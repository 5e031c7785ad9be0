# logic bench: a fixed noise margin put the reference's edges two codes off

**Seen.** The first `make logic-sweep` failed the tt map at a code-0 phase of
240 ps on both routes. The trained code was 96 where the reference's centre
was 97.5, although every step of the run had been right.

**Cause.** The reference called a code clean when every bit history decided
right with the instant moved by 2.5 jitter sigmas and the level by 2.5 noise
sigmas plus the crosstalk peak. The RTL calls a code clean when a window of
64 bits counts no error. Near the lower edge the steps were 2.0 and 4.6 ps,
so the 2 to 3 ps between those two criteria spanned two codes. Codes 54 and
55 read clean in the run and failed in the reference.

**Fix.** The reference now computes each code's probability of a wrong bit,
averaged over the 16 bit histories, with the jitter, noise and crosstalk
integrated. It calls the code clean when no error in 64 bits is the likelier
outcome (expected wrong bits below ln 2). Judged again this way, every one of
the first sweep's 292 trainings was within a code of the centre.
