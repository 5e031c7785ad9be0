# logic: three Icarus 13 habits met while writing the RTL and its bench

**Seen.**
- `always_comb` blocks that wrote a local vector bit by bit in a loop (the
  PRBS word, the checker's four predictions) drew "sorry: constant selects in
  always_* processes are not fully supported".
- `context` as a variable name gave a syntax error: it is a keyword of
  SystemVerilog (DPI).
- A `case` on a `string` argument with string labels compiled, then stopped at
  run time with "%cmp/u operand width mismatch", and the first table read
  went into the wrong array.

**Fix.** The unrolled loops are automatic functions called from continuous
assignments, which both Icarus and `read_slang` accept without a message. The
variable is called `history`. The table reader takes an integer index in place
of the file name. `tests/test_logic_rtl.py` fails on any message from Icarus
(`-Wall`) or any warning from Yosys, so such a habit shows up at once.
