# Crossings

The crossings of the specification's ranges were run once, outside CI, by `make crossings`
(`signoff sim benches/crossings.toml dco saff tdc div`, one run a bench and crossing, five runs
side by side) on the circuits of commit df815ed. Every bench that holds the ring simulates the
extracted ring_active (Magic, capacitance only, parallel MOS and MIM devices merged, the poly
resistors written out one by one) with the other blocks as hand-written schematics. Each block's
shortest bench stands for it: the dco bench for bias_beta, the ring and bank_drv, the saff bench
for tap_buf and saff, the tdc bench for the TDC on the ring with ref_rx, and the div bench for
div32, with smp0 without the TDC's 10 fF wire estimate that the top level carries. The startup
bench and the model bench were not run at the crossings.

The four crossings are defined in `benches/crossings.toml`.

| crossing | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 C | low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | -40 C | high |

## 1. Rows

The table holds every row that these benches print. The coarse overlap, the tracking step error,
the medium step error and the header margin miss at some crossings. The bank excursion misses at
all four.

| row | limit | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|---|
| dco_low (f_min, GHz) | <= 3.12 | 2.901 | 2.903 | 2.945 | 2.813 |
| dco_high (f_max, GHz) | >= 3.28 | 3.540 | 3.333 | 3.387 | 3.439 |
| dco_coarse_overlap (%) | >= 0 | -0.747 (missed) | 1.686 | 1.628 | -0.302 (missed) |
| dco_medium_overlap (%) | >= 0 | 0.044 | 0.087 | 0.087 | 0.066 |
| dco_track_step (%, project row) | <= 0.025 | 0.0129 | 0.0214 | 0.0213 | 0.0155 |
| dco_medium_ratio (tracking LSB, project row) | 9 to 11 | 10.07 | 10.50 | 10.46 | 9.77 |
| dco_track_dnl (%, project row, common vr) | <= 5 | 14.39 (missed) | 0.90 | 0.64 | 16.44 (missed) |
| dco_medium_dnl (%, project row) | <= 20 | 36.1 (missed) | 4.14 | 4.08 | 34.3 (missed) |
| header_margin (V, project row) | >= 0.1 | 0.303 | 0.124 | -0.049 (missed) | 0.655 |
| dco_bank_excursion (V, project row) | <= 0 | 0.048 (missed) | 0.050 (missed) | 0.057 (missed) | 0.033 (missed) |
| div_margin (GHz) | >= 3.77 | 5.2 | >= 6.0 | 4.8 | >= 6.0 |
| tdc_missing (codes) | 0 | 0 | 0 | 0 | 0 |
| tdc_dnl (LSB) | <= 0.5 | 0.235 | 0.012 | 0.060 | 0.162 |

## 2. Other figures

| figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh |
|---|---|---|---|---|
| centre code (GHz) | 3.132 | 3.063 | 3.111 | 3.044 |
| coarse step (%) | 2.65 | 1.59 | 1.62 | 2.60 |
| supply pushing (MHz/V) | -124.8 | -46.5 | -108.0 | -89.8 |
| ring and bias power (mW) | 5.9 | 10.9 | 11.7 | 6.1 |
| tracking step read 1 ns after the change, share of the settled step, as read (common vr) | 0.75 (0.89) | 0.93 (0.99) | 1.01 (0.99) | 0.76 (0.85) |
| worst lane duty cycle (%), tdc bench | 46.6 | 50.5 | 51.9 | 47.9 |
| saff resolve time (ns) | 0.533 | 0.302 | 0.463 | 0.250 |
| tap 0 low to high (V), saff bench | 0.12 to 1.01 | 0.17 to 1.17 | 0.16 to 1.35 | 0.15 to 0.90 |

## 3. Failures

- **Coarse overlap negative at the two crossings with high passives** (-0.747% at ss_n40C_1v71,
  -0.302% at ff_n40C_1v89_rchigh). The coarse step follows the kit's MIM corner: 2.65% and 2.60%
  with high capacitors, 1.59% and 1.62% with low ones, whichever the transistors. The medium step
  (MOS cells) does not follow it: 0.130% and 0.152% with high capacitors, 0.225% and 0.222% with
  low ones. From 1.59% to 2.65% the coarse step spans a ratio of 1.66, more than the 1.2 of the
  window 2.0 to 2.4%, so no MIM unit size holds the coarse step within that window. Not mended:
  on signoff/pending (coarse_step).
- **Tracking step error 14.39% at ss_n40C_1v71 and 16.44% at ff_n40C_1v89_rchigh** (at most 5%),
  both cold, each code referred to a common vr. The bit-0 steps spread over 21.9% and 24.9% of
  the mean tracking step there. Not analysed. On signoff/pending (crossing_cold_track).
- **Medium step error 36.1% at ss_n40C_1v71 and 34.3% at ff_n40C_1v89_rchigh**, both cold.
  Not analysed yet; on signoff/pending (crossing_cold_medium).
- **Header in triode at ss_125C_1v71_rclow.** Margin -0.049 V (at least 0.1 V). The beta
  multiplier's current follows its kit poly resistor (I ~ 1/R^2), so with low resistors the
  header carries more current and vr rises towards the supply. Not mended: on signoff/pending
  (crossing_rclow_header).
- **An off coarse node below ground after a turn-off at every crossing.** The dco bench's
  bank_excursion_v is 0.048 V at ss_n40C_1v71, 0.050 V at ff_125C_1v71, 0.057 V at
  ss_125C_1v71_rclow and 0.033 V at ff_n40C_1v89_rchigh. At each crossing the node is xs0_yc0, a
  bit-0 coarse node, below ground (its forward bias equals its excursion, which a node above the
  supply, and so above its n-well at vr, could not give). On signoff/pending (kusari:spec:dco_bank_excursion).
- **Lane duty cycle 46.6% at ss_n40C_1v71 and 47.9% at ff_n40C_1v89_rchigh** on the tdc bench
  (46.5% and 47.9% on the saff bench). No row holds it; on signoff/pending (lane_duty_cold).
