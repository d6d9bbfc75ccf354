# Crossings

The crossings of the specification's ranges were run once, outside CI, by `make crossings`
(`signoff sim benches/crossings.toml dco saff tdc div`, one run a bench and crossing, schematic,
seven runs side by side) on the circuits of commit 16b3c74. Each block's shortest bench stands
for it: the dco bench for bias_beta, the ring and bank_drv, the saff bench for tap_buf and saff,
the tdc bench for the TDC on the ring with ref_rx, and the div bench for div32. The startup
bench was run at ss, -40 C, 1.71 V alone (24 to 30 ns at every corner and there, see
notes/design-failures.md); it was not run at the other crossings.

The four crossings are defined in `benches/crossings.toml`.

| crossing | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 C | low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | -40 C | high |

## 1. Rows

Every specification row that these benches print holds at every crossing. Two project rows of
the dco bench miss at ss_125C_1v71_rclow.

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|---|
| dco_low (f_min, GHz) | <= 3.12 | 2.886 | 3.036 | 3.067 | 2.833 |
| dco_high (f_max, GHz) | >= 3.28 | 3.534 | 3.584 | 3.610 | 3.489 |
| dco_coarse_overlap (%) | >= 0 | 0.076 | 1.982 | 1.771 | 0.370 |
| dco_medium_overlap (%) | >= 0 | 0.040 | 0.212 | 0.109 | 0.160 |
| header_margin (V) | >= 0.1 | 0.261 | 0.172 | -0.037 (missed) | 0.623 |
| dco_bank_excursion (V) | <= 0 | 0 | 0 | 0.065 (missed) | 0 |
| div_margin (GHz) | >= 3.77 | 5.2 | >= 6.0 | 4.8 | >= 6.0 |
| tdc_missing (codes) | 0 | 0 | 0 | 0 | 0 |
| tdc_dnl (LSB) | <= 0.5 | 0.314 | 0.025 | 0.066 | 0.221 |

## 2. Other figures

| figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|
| centre code (GHz) | 3.133 | 3.240 | 3.274 | 3.075 |
| supply pushing (MHz/V) | -0.2 | -53.4 | -98.5 | -8.0 |
| ring and bias power (mW) | 5.8 | 10.9 | 11.5 | 6.0 |
| worst lane duty cycle (%), tdc bench | 46.2 | 50.6 | 51.8 | 47.7 |
| saff resolve time (ns) | 0.533 | 0.302 | 0.463 | 0.250 |
| tap 0 low to high (V), tdc bench | 0.18 to 1.02 | 0.23 to 1.18 | 0.21 to 1.33 | 0.21 to 0.93 |

## 3. Failures

- **Header in triode at ss_125C_1v71_rclow.** Margin -0.037 V. The beta multiplier's current
  follows its kit poly resistor (I ~ 1/R^2), so with low resistors the header carries more
  current and the ring's vr rises towards the supply, where the header leaves saturation; supply
  pushing grows to -98 MHz/V. Not mended: on signoff/pending (crossing_rclow_header).
- **An off bank node 0.065 V above the supply at ss_125C_1v71_rclow.** With vr higher, a node
  pulled up to vr follows the line's swing above the supply. Not mended: on signoff/pending
  (crossing_rclow_header, the same cause).
- **Lane duty cycle 46.2% at ss_n40C_1v71** (47.7% at ff_n40C_1v89_rchigh). No row holds it; on
  signoff/pending (lane_duty_cold).
- **Coarse and medium overlaps of 0.076% and 0.040% at ss_n40C_1v71.** Met, with little margin.
