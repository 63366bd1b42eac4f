# Trim path: fbdiv, trimdec, trim.py (block notes)

## What it is
- `cells/fbdiv.sch`: one string of 461 identical rppd units (w = 4 um, l = 2 um, 0.5 sq, 147 ohm
  with its two heads) from VSNS to GND, 32 taps T0..T31, each reaching VFB through an LV PMOS switch
  (W/L = 1/0.13 um, n-well at VOUT, gate SEL_Nj), and weak pull-downs on TRIM4..TRIM0 (two LV NMOS
  0.15/40 um in series, gate at VOUT). Wire loads: CWFB (10 fF) on VFB, CWSNS (6 fF) on VSNS.
- `rtl/trim_decoder.sv` -> `synth/trimdec.tcl` (Yosys, read_slang, abc to the typ liberty) ->
  `synth/yosys2spice.py` -> `build/logic/trimdec.spice` (`make logic`, rules in `mk/logic.mk`):
  42 sg13g2 cells (inv, and2/3, nand2/3/4, nor2/2b/3), on VOUT/GND, no tie cells.
- `trim/trim.py`: the code k from VOUT read at code 0; `tests/test_trim.py` (pytest).

## Tap choice
Tap Tj (trim k = j - 16, selected by SEL_Nj) has n = 400 - j units below it, so with VFB = VREF,
VOUT(k) = VREF x 461 / (384 - k). Each n is the nearest integer to N / (1.2 (1 + 0.0026 (k + 0.5))).
N = 461 puts every tap exactly one unit from the next and gives the smallest worst error of any N
from 430 to 500: 0.087 % of VOUT (k = -1; +0.075 % at k = -16, +0.077 % at k = +15). At N = 460 the
worst error is 0.131 % and the steps are uneven. The steps are 0.250 % (k = -16) to 0.271 % (k = +15)
of VOUT. Code 0 gives 1.2005 V at VREF = 1.0 V.

## Figures (bench blk_fbdiv, schematic)
| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| tap_err_max_pct | 0.0865 | 0.0865 | 0.0881 |
| step_min_pct / step_max_pct | 0.2506 / 0.2710 | 0.2506 / 0.2710 | 0.2505 / 0.2709 |
| monotonic, onehot | 1, 1 | 1, 1 | 1, 1 |
| vfb_shift_max_pct (VFB against the unit ratio: leakage, Ron drop) | 0.00004 | 0.00003 | 0.0026 |
| istring_ua | 17.69 | 16.29 | 19.29 |
| ivout_ua (string + decoder + wells) | 17.75 | 16.30 | 19.89 |
| rsrc_kohm at code 0 (rtap + ron) | 12.02 (9.44 + 2.58) | 13.18 (10.25 + 2.93) | 10.80 (8.65 + 2.14) |
| settle_ns, k = +15 -> -16 to 0.01 %, 0.3 pF | 44 | 51 | 49 |
| ipd_ua (pull-down, pin at 1.2 V) | 0.31 | 0.35 | 0.24 |
| open_code, open_onehot (TRIM pins open) | 0, 1 | 0, 1 | 0, 1 |
| vout_k0_v (VREF VSNS/VFB at code 0) | 1.2005 | 1.2005 | 1.2005 |

settle_ns is read on the simulator's points with a 10 ns maximum step, so it is good to about 10 ns.
The error amplifier's series rppd on VREF matches rsrc: the tap part (64.1 units of the string,
9.4 k at tt) tracks the rppd corner, the switch part (2.1..2.9 k) does not; about 12 k (82 units of
the same rppd) matches at tt.

## Design failures met
- Tap count: with the brief's 460 units the worst tap error was 0.131 % and one step in the range
  was two units. Cause: 460/1.2 x 0.0026 is not one unit a step. Fix: 461 units (0.087 %, one unit
  a step).
- Pull-down too strong: one LV NMOS of 0.15/40 um passed 0.5..0.6 uA at a pin held at 1.2 V. Cause:
  the current of a long device at VGS = 1.2 V only falls as 1/L. Fix: two such devices in series,
  0.24..0.35 uA over the corners.
- Yosys script: `rename -enumerate` failed with "wrong # args". Cause: under `yosys -import` the
  name `rename` is Tcl's own command. Fix: `yosys rename -enumerate`.
- Netlist generator: a cell pin on a bit that no netname holds raised a KeyError. Fix: such a bit
  is named nbitN, and the checks (one driver, every output read, no constant) still apply.
- Bench: the first version took 6 minutes at tt (2 ns steps over 66 us) and printed every `meas`
  result of its loop as a figure. Fix: a 10 ns maximum step, the settling read on the simulator's
  own points, and the per-code values read from a `linearize`d copy with no `meas`: 1 min 40 s.
- Bench: `signoff sim ... --corner slow_cold,fast_hot` is refused ("never uses {vdd}"). Cause: this
  block is on the regulated VOUT, 1.2 V at every corner, not on VIN. Fix: run one corner at a
  time; a [[spec]] row over this bench would need a reason saying so.
