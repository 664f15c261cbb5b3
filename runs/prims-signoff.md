# Primitive sign-off

Run: `signoff run signoff/prims.toml` at commit db30595, verdict SIGNOFF PASS. DRC, LVS and extraction
(`rc`) passed on all twelve test instances: `pair_abba`, `pair_nx21`, `pair_abab`, `ring_double`,
`pair_hvn_abba`, `pair_hvp_abab`, `mirror_n14`, `mirror_p2d`, `resarray_r14`, `resarray_sep8`,
`caparray_c14` and `caparray_c4`. The schematic columns come from `signoff sim signoff/prims.toml
BENCH --corner CORNER --schematic` at the same commit.

## Pair fT

The `pairft` bench biases each half of the extracted `pair_abba` (npn13G2 Nx=2 m=2) and a bare device of
the same size at 1 mA per emitter and V_CE 1.2 V, and reads fT where |h21| crosses 1. One half is driven
at a time while the other half's base is held at AC ground. These figures are from the earlier run at
5cc85f9, and the run at db30595 gave the same ratios (0.782, 0.811 and 0.755).

| corner | fT bare (GHz) | fT half A (GHz) | fT half B (GHz) | ratio A | ratio B |
|---|---|---|---|---|---|
| typ | 378.3 | 296.0 | 296.0 | 0.782 | 0.782 |
| slow_hot | 261.0 | 211.7 | 211.7 | 0.811 | 0.811 |
| fast_cold | 543.8 | 410.7 | 410.7 | 0.755 | 0.755 |

The limit is 0.7 for each half. The worst case is fast_cold, where the intrinsic capacitance is
smallest, so the same wiring takes the largest share.

## HV MOS pairs

`mospair` feeds half A with 10 uA as a diode and holds half B at the same gate and drain voltage. The
figure is I_B / I_A - 1 in %, limit 0.5 % either way.

| corner | pair_hvn_abba extracted | schematic | V_GS (V) | pair_hvp_abab extracted | schematic | V_SG (V) |
|---|---|---|---|---|---|---|
| typ | -0.00196 | 6e-11 | 0.792 | +0.00082 | 2e-9 | 1.029 |
| slow_hot | -0.00151 | -5e-10 | 0.813 | +0.00068 | 2e-9 | 1.048 |
| fast_cold | -0.00248 | 7e-10 | 0.746 | +0.00095 | 3e-10 | 0.984 |

## Mirrors

`mirror` feeds the reference of `mirror_n14` with 2 uA (one unit) and of `mirror_p2d` with 1 uA (two
units, since 1:3 is drawn as 2:6), and holds each output at the reference's own V_DS. The figure is the
output over the ideal ratio times the reference, less one, in %, limit 1 % either way.

| corner | mirror_n14 extracted | schematic | V_GS (V) | mirror_p2d extracted | schematic | V_SG (V) |
|---|---|---|---|---|---|---|
| typ | -0.00322 | -3e-8 | 0.709 | -0.00051 | -4e-8 | 0.731 |
| slow_hot | -0.00248 | -3e-8 | 0.701 | -0.00043 | -5e-8 | 0.676 |
| fast_cold | -0.00411 | -3e-8 | 0.682 | -0.00060 | -5e-8 | 0.734 |

## Resistor arrays

`resarray` forces 10 uA through each resistor. `resarray_r14_err` is R_b / R_a / 4 - 1 in % (limit
0.5 % either way), and `resarray_sep8_spread` is the largest less the smallest of the eight separate
units over their mean, in % (limit 0.5 %).

| corner | R_a extracted (ohm) | R_b extracted (ohm) | r14 error extracted | r14 error schematic | sep8 spread extracted |
|---|---|---|---|---|---|
| typ | 589.80 | 2359.21 | -5.4e-5 | 2.4e-6 | 4e-14 |
| slow_hot | 647.09 | 2588.38 | -4.8e-5 | 2.7e-6 | 2e-13 |
| fast_cold | 537.86 | 2151.46 | -5.9e-5 | 2.2e-6 | 3e-14 |

The schematic gives R_a = 583.83 ohm at typ, so the extracted wiring adds about 6 ohm a unit.

## Capacitor array

`caparray` drives each top plate of `caparray_c14` with 1 V at 1 MHz, the bottom plate, vss and the other
top plate at AC ground, and reads C from the current. The figure is C_b / C_a / 4 - 1 in %, limit 1 %
either way. It counts every capacitance of the top net: MIM area and sidewall, and the wiring to the
substrate, vss, the bottom plate and the other top plate.

| corner | C_a extracted (fF) | C_b extracted (fF) | error extracted | C_a schematic (fF) | error schematic |
|---|---|---|---|---|---|
| typ | 45.89 | 183.53 | -0.0148 | 38.30 | 0 |
| slow_hot | 49.65 | 198.59 | -0.0137 | 42.07 | 0 |
| fast_cold | 42.13 | 168.49 | -0.0161 | 34.54 | 0 |

No row of this run simulates mismatch.
