# Crossings

The crossings of the specification's ranges were run once, outside CI, by `make crossings`
(`signoff sim benches/crossings.toml dco saff tdc div`, one run a bench and crossing, eight runs
side by side) on the circuits of commit 4a2de34. Every bench that holds the ring simulates the
extracted ring_active (Magic, capacitance only, parallel devices merged) with the other blocks
as hand-written schematics. Each block's shortest bench stands for it: the dco bench for
bias_beta, the ring and bank_drv, the saff bench for tap_buf and saff, the tdc bench for the TDC
on the ring with ref_rx, and the div bench for div32. The startup bench and the model bench were
not run at the crossings.

The four crossings are defined in `benches/crossings.toml`.

| crossing | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 C | low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | -40 C | high |

## 1. Rows

The table holds every row that these benches print. The coarse overlap, the medium step error,
the header margin and the bank excursion miss at some crossings.

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|---|
| dco_low (f_min, GHz) | <= 3.12 | 2.904 | 2.892 | 2.939 | 2.823 |
| dco_high (f_max, GHz) | >= 3.28 | 3.547 | 3.336 | 3.391 | 3.445 |
| dco_coarse_overlap (%) | >= 0 | -0.655 (missed) | 1.685 | 1.639 | -0.367 (missed) |
| dco_medium_overlap (%) | >= 0 | 0.051 | 0.089 | 0.087 | 0.062 |
| dco_track_step (%, project row) | <= 0.025 | 0.0135 | 0.0220 | 0.0216 | 0.0153 |
| dco_medium_ratio (tracking LSB, project row) | 9 to 11 | 9.93 | 10.48 | 10.48 | 9.98 |
| dco_track_dnl (%, project row, common vr) | <= 5 | 2.71 | 0.92 | 0.39 | 3.30 |
| dco_medium_dnl (%, project row) | <= 20 | 32.5 (missed) | 3.99 | 4.37 | 26.0 (missed) |
| header_margin (V, project row) | >= 0.1 | 0.341 | 0.118 | -0.052 (missed) | 0.687 |
| dco_bank_excursion (V, project row) | <= 0 | 0.260 (missed) | 0.076 (missed) | 0.087 (missed) | 0.232 (missed) |
| div_margin (GHz) | >= 3.77 | 5.0 | >= 6.0 | 4.8 | >= 6.0 |
| tdc_missing (codes) | 0 | 0 | 0 | 0 | 0 |
| tdc_dnl (LSB) | <= 0.5 | 0.477 | 0.069 | 0.261 | 0.322 |

## 2. Other figures

| figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|
| centre code (GHz) | 3.130 | 3.056 | 3.107 | 3.043 |
| coarse step (%) | 2.69 | 1.65 | 1.66 | 2.63 |
| supply pushing (MHz/V) | -134.6 | -52.2 | -114.4 | -93.7 |
| ring and bias power (mW) | 5.9 | 10.8 | 11.1 | 6.1 |
| tracking step read 1 ns after the change, share of the settled step, as read (common vr) | 0.81 (0.98) | 0.97 (0.99) | 0.99 (1.00) | 0.87 (0.94) |
| worst lane duty cycle (%), tdc bench | 47.0 | 50.8 | 52.0 | 48.2 |
| saff resolve time (ns) | 0.533 | 0.302 | 0.463 | 0.250 |
| tap 0 low to high (V), saff bench | 0.11 to 1.06 | 0.16 to 1.25 | 0.15 to 1.40 | 0.13 to 0.93 |

## 3. Failures

- **Coarse overlap negative at the two crossings with high passives** (-0.655% at ss_n40C_1v71,
  -0.367% at ff_n40C_1v89_rchigh). The coarse step follows the kit's MIM corner: 2.69% and 2.63%
  with high capacitors, 1.65% and 1.66% with low ones, whatever the transistors and the
  temperature, while the medium span (MOS cells) does not follow it. At the corners the same
  split shows (2.44% at ss with high passives, 1.74% at ff with low ones), so no MIM unit size
  holds the coarse step within 2.0 to 2.4%. Not mended: on signoff/pending (coarse_step).
- **Medium step error 32.5% at ss_n40C_1v71 and 26.0% at ff_n40C_1v89_rchigh**, both cold.
  Not analysed yet; on signoff/pending (crossing_cold_medium).
- **Header in triode at ss_125C_1v71_rclow.** Margin -0.052 V (extracted ring; -0.037 V on the
  schematic ring before). The beta multiplier's current follows its kit poly resistor
  (I ~ 1/R^2), so with low resistors the header carries more current and vr rises towards the
  supply. Not mended: on signoff/pending (crossing_rclow_header).
- **Off coarse nodes below ground after a turn-off at every crossing** (0.076 to 0.260 V, most
  when cold). On signoff/pending (kusari:spec:dco_bank_excursion).
- **Lane duty cycle 47.0% at ss_n40C_1v71** (48.2% at ff_n40C_1v89_rchigh). No row holds it; on
  signoff/pending (lane_duty_cold).
- **TDC DNL 0.477 LSB at ss_n40C_1v71.** Met, with little margin.
