# Sign-off of the scan register design and path playback: what was measured

Issue 6, the parts that do not wait on the sequential cells: `tests/cases/scan_regs.v` (+ `.sdc`,
`.paths.toml`), `tcl/sta_signoff.tcl`, `tcl/sta_paths.tcl`, `tcl/sta_mapped.tcl`,
`yosys/map.tcl` with `tests/cases/shift_latch.v`, and `zetherm playback`
(`src/validate/playback.rs`, `templates/path.sp`). Every number below is from runs on this
machine; the kit's Liberty appears only as a stand-in for cells we did not yet characterise,
read at run time from the kit, never copied.

## Running it

```
export ZETHERM_LIBS="<our .lib> [<more .lib>]"      # first read wins for a cell in two files
sta -no_init -no_splash -exit tcl/sta_signoff.tcl   # setup/hold/recovery/removal/gating, SDF out and in
TMPDIR=/tmp yosys -q -c yosys/map.tcl               # shift_latch.v -> /tmp/zetherm_shift_latch_mapped.v
sta -no_init -no_splash -exit tcl/sta_mapped.tcl    # times the mapped netlist
zetherm playback --lib <our .lib> [--extra-lib <.lib>]   # writes <lib>.playback.md, fails above 10%
ZETHERM_SIGNOFF_LIBS="..." cargo test --release --test playback_signoff -- --ignored
```
Each tool run passes only with no output line starting `Warning` or `Error` (Yosys: containing
`Warning:`/`ERROR:`, run with `-q`; without `-q` ABC prints its own "Warning: The network is
combinational" notes).

## Sign-off, tt 1.2 V 25 C

Libraries: ours for inv_1, buf_1, nand2_1, mux2_1, dfrbpq_1, dfrbp_2, slgcp_1 (characterised
from the working tree; sdfbbp_1, dlhq_1 and dllrq_1 failed their constraint searches there at
the time), the kit's tables for sdfbbp_1, dlhq_1, dllrq_1.

- `sta_signoff.tcl`: no Warning/Error line. Path groups clk and asynchronous; recovery and removal
  at every RESET_B/SET_B; u_icg is taken as a clock-gating cell ("rising clock gating-check
  end-point"), its GATE setup/hold reported; latch time borrowing reported. Worst slack max
  1.726 ns, min 0.175 ns. SDF written and read back with no warning. 0.17 s.
- `yosys/map.tcl`: 4 x dfrbpq_1 (async reset flops), 1 x dlhq_1, 9 x inv_1, 15 x nand2_1, 1 x
  mux2_1; no warning; 0.5 s. `sta_mapped.tcl`: no warning, worst slack max 0 (latch borrowing),
  min 0.267 ns.
- The latch in shift_latch.v is Yosys's generic `$_DLATCH_P_` (read with `-icells`): an inferred
  latch, `always_latch` included, earns a "Latch inferred" warning.

## Path playback, tt 1.2 V 25 C

Error = (STA - ngspice) / ngspice of the arrival at the endpoint, measured from the clock port's
50% point; the decks hold the path's cells and every cell loading a net they drive (clock port
included), driven at the SDC's 0.05 ns input transition, `so` loaded with its 5 fF.

| path | kit Liberty only | our comb + kit seq | ours (7 cells) + kit (sdfbbp_1, dlhq_1, dllrq_1) |
|---|---|---|---|
| ff_gates_ff_rise (sff0 -> nand -> inv -> mux -> sff1) | +5.1% | +3.9% | +5.3% |
| ff_gates_ff_fall | +4.8% | +3.5% | +4.6% |
| clock_gate_fall (CLK -> GCLK -> dfrbp_2 Q_N -> dfrbpq_1) | +5.0% | +5.0% | -1.0% |
| clock_gate_rise | +6.1% | +6.1% | -0.4% |
| latch_gates_ff_rise (dlhq_1 GATE -> Q -> nand -> inv -> sff2) | +1.9% | +3.7% | +3.7% |
| latch_gates_ff_fall | +4.6% | +5.6% | +5.5% |

The "our comb + kit seq" column used mux2_1 with its data-input capacitance taken with the
output still; the last column takes it with the input selected (see below).

Kit's own ss 1.08 V 125 C Liberty against mos_ss decks: +4.7, +4.0, +3.8, +4.9, +1.6, +4.2%.

Where the error sits, stage by stage (last column, ff_gates_ff_rise): sff0 CLK->Q +8.3% (kit
table: the kit's tables are 3-9% slower than the plain netlists, NGSPICE-NOTES), nand2 stage
+7%, inv stage -2.5%, mux stage -3%. The paths that still carry kit sequential tables carry
their bias; the clock-gate path, all ours, is within 1%. GCLK itself is 3-5% late in STA: our
dfrbpq_1 CLK capacitance is 3.75 fF against the kit's 2.77 fF, and both gated flops load GCLK.

Cost: 6 decks, about 20 s ngspice CPU in all (1.2 V), 10 s wall on 8 cores.

## Measured choices

- Deck accuracy: `reltol=1e-3 trtol=0.05` (gear). On ff_gates_ff_fall the endpoint moved 0.11%
  against a reltol 1e-5 / trtol 0.01 run (0.41701 vs 0.41655 ns) in 3.6 s instead of 28 s;
  reltol 1e-4 took 6 s for 0.02%. The maximum step from 5 to 100 ps moved no crossing by more
  than 0.02 ps.
- mux2_1 A0/A1 capacitance is measured with the input selected (the output follows). Taken with
  the output still (2.04 fF) the inv_1 stage driving A0 was 17% fast in playback; selected
  (3.52 fF, kit 2.78 fF) it is 2.5% fast.

## Combinational cells against the kit (compare, tt 1.2 V 25 C)

Median |error| of delay and transition: inv_1 4.4% (196 entries), buf_1 1.4% (196), nand2_1
3.8% (392), mux2_1 1.4% (980); every kit arc has a counterpart. Characterising the four took
6 s wall on 8 cores. Power, reported without a pass mark: cell leakage ours/kit 0.75 (inv),
0.87 (buf), 0.72 (nand2), 0.79 (mux2).
