# Test inputs for wendqs.sampler

- `sampler_print_ok.txt`: what an interactive ngspice printed for
  `print v(vref0)` and `print v(vref1)` at codes 16 and 17 of the vref block
  (tt, no mismatch), prompts included.
- Garbled copies that the reader must refuse: `sampler_print_missing.txt`
  (ngspice refused the second vector), `sampler_print_garbled.txt`
  (`9.19469x3479e-01`), `sampler_print_empty.txt` (no bytes).
