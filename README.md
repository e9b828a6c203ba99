# EBERING

EBERING is an all-digital PLL for IHP SG13G2 that clocks a switch fabric and its
network-on-chip routers. It multiplies a 50 MHz reference by an integer frequency
control word (FCW) of 8 to 12, giving 400 to 600 MHz at 1.2 V plus or minus 5 % and
-40 to 125 C. The loop is type II: a four-stage pseudo-differential ring DCO,
current-starved through a binary acquisition bank and a binary tracking bank, a
time-to-digital converter (TDC) built from the ring's own eight phases with a 20-stage
vernier for the fine fraction, and synthesisable SystemVerilog that decodes the TDC,
filters the phase error with H(z) = alpha + beta/(z-1) and drives the banks.

```
ref_in -> ref_buffer -> fref ------------+--------------------+------------------+
                                          |                    |                  |
                              coarse samplers (taps      vernier fast line   retime flops (clk_dco fall)
                              through E-path replica)          |                  |
 bias -> vbias_acq, vbias_trk        coarse[3:0]         fine[19:0]          ckr -> count[5:0]
            |                             \                    |                  /
            v                              +---- ebering_ctrl (clk_sys = fref inverted) ----+
 dco (ring + acquisition + tracking banks) <--- acq_seg[6:0], acq_bin[2:0], trk[7:0] ---+
      |  s[3:0], s_b[3:0]: eight phases, T/8 apart
      v
 tap_buffer x4 -> taps[7:0] (rail to rail) -> coarse samplers, XOR E -> vernier slow line
                                           -> taps[0] = clk_dco -> counter, clk_out
```

## Results

RESULTS_TABLE

## Quick start

The kit must be under `$PDK_ROOT` (`ihp-sg13g2`), with ngspice 45, xschem, Icarus
Verilog, Verilator, Yosys and `signoff` on the path. On a fresh machine these two
commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, netlists the schematics, runs the closed loop on transistors at the typical corner (prints `locked = 1` when it locks) and writes `doc/lock_transient.png` |
| `make test` | installs the Python packages, netlists the schematics and runs the measurement and RTL tests |

`signoff` is the project's sign-off tool, and the project needs it: `make signoff` (or
`signoff run signoff/ebering.toml`) runs every bench at every corner and compares the
figures with the locked limits. Only a last line that reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which CI prints.

CI runs `bash .ci/run`.

BODY
