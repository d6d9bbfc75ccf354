# Ring phase noise

The ring's phase noise is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so `benches/noise/ring_noise.py` measures the ring's impulse sensitivity
function (ISF) with small charge kicks in transients and the devices' noise with `.noise` at the
bias points of the cycle, and joins the two as in Hajimiri and Lee, "A general theory of phase
noise in electrical oscillators" (the sections on the ISF, the 1/f^2 and 1/f^3 regions and
cyclostationary sources). Every figure below is such an estimate, on the extracted ring_active
(Magic, capacitance only, parallel MOS and MIM devices merged, every poly resistor apart) with
the coils, bias_beta, bank_drv, the tap buffers, lane loads and flops as hand-written schematics.

## 1. Method

### 1.1 Impulse sensitivity

The bench first sweeps coarse 4, 3, 2 and 1 at medium 8 and tracking 8 (50 steps a cycle) and
takes the code nearest 3.2 GHz. It fails unless the frequency falls with the code and the swept
codes bracket 3.2 GHz (or reach the end of the range), so no code left out could lie nearer; the
committed fits put the nearest code at 2 (tt), 1 (ss) and 3 (ff). Every kick run then holds the ring at that code with its real loads
(tap buffers, lane loads, the flops' inputs in precharge and div32_dummy on every sample net),
trap at 200 steps a cycle. A launch current between the lines, pulsed at the ring's frequency
with the taps' delays for four cycles, starts each ring as a forward wave, and the ring steps
from coarse 4 to the chosen code at 1.5 ns.

For each ring a reference run and two kicked runs (four in the full form) start alike and pause
once, at 5 ns, to read the period and the last rising crossing of a1 - b1. Every run holds the
current source of every kick of that ring: its own at 5 fC (about 3% of q_max) and the others'
at a billionth of that, so the runs share one set of breakpoints and part only where a charge
differs. A kicked run's crossings then stay exactly on the reference's until its first kick.
The phase shift is the time advance of the sixteen tap crossings (a_k - b_k, both directions)
over the reference's, converted with the reference's period.

Each kick's shift settles in two parts. The swing recovers within about 1.5 ns. The charge that
reaches vr relaxes with 2 to 5 ns and moves the frequency while it does (dD/dt follows K dvr, K of
about -0.06 to -0.09 a volt in the runs of section 2), and this part is a fifth to a half of the
settled shift. The advance between kicks is fitted as a step per kick, a fast exponential per
kick, K times the integral of vr's difference from the reference and a lag term c dvr. The settled
shift of a kick is its step plus K times the integral to infinity of its own share of dvr, whose
tail is the relaxation read from the kick at vr (two decays). The settled shifts were stable
within 1% against the crossings left out after each kick (0.5 to 2 ns). The kick at vr (100 fC)
gives vr's own sensitivity in the same way, and its centroid time sets the low-pass of the supply
path.

Gamma is the settled phase shift per unit charge times q_max = C_s V_p, where C_s = (T0/16)^2 /
Ls is the section capacitance that the line's delay implies and V_p is half the peak-to-peak
swing of a1. A charge at one of the sixteen line nodes reaches the whole travelling wave, so
Gamma_rms is near 0.04 here against about 0.7 for a single LC tank. The swing is a trapezoid
whose edges take a tenth of the period, so the ISF of a1 peaks at the crossings of a1 - b1. The
short form (CI) kicks 12 phases, five on each peak and one on each plateau, 3 ns apart; the full
form kicks 32 even phases, 4 ns apart. Gamma_dc and Gamma_rms are the mean and rms of the
samples joined by straight segments over the period.

Linearity is shown by repeating the first kick of the first run with twice the charge right
after it, at the same phase: the ratio of the two shifts per unit charge is `isf_linearity`.

### 1.2 Device noise

ring_active alone is held by bias sources at the levels of every line node, mid node and vr at
16 instants of the cycle, folded from the last four periods of the reference run, with the code
gates at their levels. The default sparse solver runs `.noise` at each instant. One output is the
phase rate, the sum of h_n i_n over the held line nodes and vr, with each node's ISF h_n taken
from a1's by the taps' delays, so every device of the ring and its correlated paths (a PMOS's
current leaves vr, a bank cell's enters both lines) count once; its thermal generators at the
carrier give the 1/f^2 part of each source. The other output is the current into a1, whose 1/f
generators at a1's NMOS, PMOS, gate resistor and section bank give the 1/f^3 part through the
effective Gamma_dc (mean of h sqrt(S)); a PMOS sees h_a1 - h_vr. These stand for the sixteen line
nodes (eight sections for the bank). bias_beta is held with vr at its running level; its current
noise into vr turns into phase through vr's sensitivity, low-passed by vr's relaxation. The
gate resistors' current into the mid nodes is left out (about 6% of their gm path at the
carrier).

### 1.3 Zero offset

The zero-offset ring is `benches/noise/ring_zero.sp`, a bench copy of circuits/ring.sp whose
ring_active takes line nodes into its am and bm ports, so the inverter driving a_k gets b_k and
the one driving b_k gets a_k, and whose coils keep mid nodes of their own. It runs at the same
code through the same estimate. Its tap order is checked in every run. Started from the initial
condition across tap 0, it ran backwards at ss_125C_1v71, so both rings are started by the
launch current.

## 2. Results at the three corners

The figures of this section come from the model bench's runs by scripts/gen_fits.sh on the
circuits of commit df815ed, the short form of twelve kicks at each corner. The model bench
(`signoff sim signoff/kusari.toml model --corner NAME -j 1`) runs benches/noise/ring_noise.py
beside its fit and benches/noise/sampler_noise.py; ring_noise.py ran on its default of three
ngspice processes, and the three corners ran side by side. Each row names in brackets the figures
of the bench's log that it holds. Every phase-noise figure is an estimate, single-sideband, in
dBc/Hz, of the free-running ring at medium 8 and tracking 8 with the coarse code nearest 3.2 GHz.

The following table holds the printed figures.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| coarse code, frequency (GHz) (coarse_code, f0_ghz) | 2, 3.21499 | 1, 3.22625 | 3, 3.22921 |
| q_max (fC) (isf_q_max_fc) | 162.5 | 162.9 | 155.7 |
| Gamma_rms, a1 (isf_gamma_rms) | 0.0389 | 0.0399 | 0.0383 |
| Gamma_dc, a1 (isf_gamma_dc) | -0.0109 | -0.0082 | -0.0137 |
| sensitivity of vr (rad/pC), as Gamma_dc over the line's q_max (isf_vr_rad_per_pc, isf_vr_gamma_dc) | -0.1454, -0.0236 | -0.1154, -0.0188 | -0.1659, -0.0258 |
| relaxation of vr, centroid (ns) (vr_relax_ns) | 3.13 | 3.55 | 2.99 |
| linearity, doubled kick per charge over single (isf_linearity) | 1.007 | 1.006 | 0.969 |
| L(100 kHz) (pn_100khz_dbc) | -70.1 | -72.9 | -68.3 |
| L(1 MHz), stretch limit -115 (pn_1mhz_dbc) | -97.6 | -100.1 | -96.1 |
| L(10 MHz) (pn_10mhz_dbc) | -123.7 | -125.7 | -122.5 |
| 1/f^2 part alone at 1 MHz (white_fm_dbc_1mhz) | -104.0 | -105.2 | -103.6 |
| 1/f^3 part alone at 100 kHz (flicker_fm_dbc_100khz) | -70.3 | -73.2 | -68.5 |
| flicker corner (kHz) (flicker_corner_khz) | 4220.7 | 2594.2 | 6202.5 |
| share of the header at 100 kHz, 1 MHz, 10 MHz (%) (pn_100khz_share_header_pct, pn_1mhz_share_header_pct, pn_10mhz_share_header_pct) | 99.8, 99.6, 98.5 | 99.6, 99.0, 96.7 | 99.9, 99.8, 99.1 |
| share of the amplifier NMOS at 10 MHz (%) (pn_10mhz_share_nmos_pct) | 0.8 | 1.7 | 0.5 |
| zero offset: frequency (GHz), tap order (zero_f0_ghz; the zero-offset ring's "ring_noise:" line) | 3.11610, forward | 3.12862, forward | 3.12463, forward |
| zero offset: Gamma_rms, Gamma_dc (zero_isf_gamma_rms, zero_isf_gamma_dc) | 0.0448, -0.0205 | 0.0447, -0.0165 | 0.0456, -0.0234 |
| zero offset: sensitivity of vr (rad/pC) (zero_isf_vr_rad_per_pc) | -0.2493 | -0.1956 | -0.2828 |
| zero offset: L(1 MHz) (zero_pn_1mhz_dbc) | -92.9 | -95.5 | -91.5 |
| zero offset: 1/f^3 part at 100 kHz (zero_flicker_fm_dbc_100khz) | -65.6 | -68.6 | -63.8 |
| flicker_gain_db, zero offset less this ring at 100 kHz (stretch limit >= 6) | 4.7 | 4.6 | 4.6 |
| the same for the amplifiers' 1/f noise alone (flicker_gain_amp_db) | -2.1 | -2.5 | -4.2 |
| CPU, wall of ring_noise.py (min) (cpu_min, wall_min) | 51.6, 42.7 | 51.0, 42.0 | 55.2, 43.6 |

The header sets the ring's phase noise at every offset. bias_beta's current noise into vr moves
vr through its own impedance, and vr moves the frequency by -0.06 to -0.09 of the frequency a
volt. Both stretch rows miss: L(1 MHz) is -96.1 to -100.1 against -115 dBc/Hz, and the flicker
gain is 4.6 to 4.7 dB against 6 dB. The flicker gain comes from the zero-offset copy's larger
sensitivity of vr, because the header's noise dominates both rings. The amplifiers' own 1/f
noise upconverts more in the ring with the gate offset than in the copy (-2.1 to -4.2 dB),
because the share of vr in a line kick, of the same sign at every phase, is a large part of
Gamma_dc.

doc/phase_noise.png shows L by source at tt, drawn by doc/plot_phase_noise.py from the tt run's
ring_noise_spectrum.txt, with the header's part split by device as in section 4.

At ff_n40C_1v89 the doubled kick read 0.969 of twice the single kick at the same phase, so at
5 fC the ISF there is linear to about 3%. At tt and ss the ratio is within 1% of one.

## 3. Full form against the short form at tt

The runs of this section simulated the extracted netlist before every poly resistor was
written out (bits 1 and 2 of the coarse bank at two and four times their drawn off-level
resistance), and were not repeated.

The full form kicks 32 even phases in four runs a ring. It ran once through `signoff sim
benches/noise.toml isf_full --corner tt_27C_1v80 --out build/ringnoise/full-final` on two
processes. The short form is taken to agree with the full one when Gamma_rms is within 15%,
Gamma_dc within 0.01 (it lies near zero, so a relative margin means little), the total L at
100 kHz, 1 MHz and 10 MHz within 1.5 dB, and the amplifiers' 1/f^3 part at 100 kHz
(flicker_amp_dbc_100khz) within 3 dB. That last row is the one that depends on the line's ISF,
because the header's part follows the sensitivity of vr alone.

The following table holds both forms at tt and the difference. Both find the code, the
frequency and q_max alike.

| figure | short form (tt-final) | full form (full-final) | difference | margin | holds |
|---|---|---|---|---|---|
| kicks at a1 | 12 | 32 | | | |
| Gamma_rms, a1 | 0.0392 | 0.0372 | +5.4% | 15% | yes |
| Gamma_dc, a1 | -0.0131 | -0.0119 | -0.0012 | 0.01 | yes |
| sensitivity of vr (rad/pC) | -0.1493 | -0.1488 | -0.3% | | |
| linearity, doubled kick per charge over single | 0.987 | 0.949 | | | |
| L(100 kHz) | -69.9 | -69.9 | 0.0 dB | 1.5 dB | yes |
| L(1 MHz) | -97.4 | -97.4 | 0.0 dB | 1.5 dB | yes |
| L(10 MHz) | -123.5 | -123.6 | +0.1 dB | 1.5 dB | yes |
| amplifiers' 1/f^3 part at 100 kHz | -99.8 | -98.6 | -1.2 dB | 3 dB | yes |
| 1/f^2 part at 1 MHz, 1/f^3 part at 100 kHz | -103.8, -70.0 | -103.8, -70.1 | | | |
| zero offset: Gamma_rms, Gamma_dc | 0.0454, -0.0221 | 0.0444, -0.0204 | +2.3%, -0.0017 | 15%, 0.01 | yes |
| flicker_gain_db | 4.4 | 4.4 | 0.0 dB | | |
| CPU, wall (min) | see section 5 | 61.1, 47.3 | | | |

The short form agrees with the full one at tt within the stated margins. Its five kicks on
each peak of the ISF give a Gamma_rms 5% above the full form's 32 even phases. The full form's doubled kick
lands at phase 0 as in the short form and read 0.949, so the linearity at 5 fC is near 5% at tt
where the short form read 1.3%.

## 4. Header noise by device

bias_beta's current noise into vr, with vr held at its running level, is split by device, and
each part goes through the same sensitivity of vr and its relaxation as the whole. The bench
prints it as the `header_OFFSET_share_GROUP_KIND_pct` figures and as a table of L in its log.
The following table gives L in dBc/Hz at tt_27C_1v80 from the run of section 2, thermal / 1/f.

| group | devices | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| header PMOS | XMPH | -106.5 / -104.8 | -126.5 / -134.8 | -146.7 / -165.0 |
| PMOS mirror | XMP1, XMP2 | -86.8 / -84.6 | -106.8 / -114.6 | -128.2 / -146.1 |
| NMOS mirror | XMN1, XMN2 | -89.1 / -70.4 | -109.1 / -98.8 | -130.5 / -128.7 |
| resistor | XR1_0 to XR1_7 | -92.5 / none | -112.5 / none | -134.0 / none |
| start-up and enable | the other eight | -153.4 / -191.5 | -173.4 / -221.5 | -194.8 / -251.1 |

The kit's resistor model carries no 1/f noise, so its 1/f column is empty. The 1/f noise of
the NMOS mirror dominates the 1/f^3 region and the region up to the flicker corner: 92.4% of the
header's part at 100 kHz and 75.4% at 1 MHz. Its current at pb is mirrored into the header PMOS
with the ratio of XMPH to XMP2 (680 to 48, 14.2). The header PMOS itself adds at most 0.5% at
every offset, because its area keeps its own 1/f noise low and its thermal noise is the
mirror's divided by that ratio. At 10 MHz, past the corner, the thermal noise of the PMOS mirror
(35.9%) and NMOS mirror (21.1%), the NMOS mirror's 1/f noise (32.3%) and the resistor (9.5%)
share the header's part. At ss_125C_1v71 and ff_n40C_1v89 the NMOS mirror's 1/f noise gives
90.1% and 93.7% of the header's part at 100 kHz and 67.6% and 80.5% at 1 MHz; at 10 MHz the
PMOS mirror's thermal noise leads at ss (39.2%) and the NMOS mirror's 1/f noise at ff (39.7%).

## 5. Cost

The runs of this section simulated the extracted netlist before every poly resistor was
written out (bits 1 and 2 of the coarse bank at two and four times their drawn off-level
resistance), and were not repeated.

CI runs the short form at each corner on three processes. The following table holds the
measured cost of each run, with the machine's load at the time.

| run | corner | processes | CPU (min) | wall (min) | load |
|---|---|---|---|---|---|
| ss3 | ss_125C_1v71 | 3 | 23.6 | 9.3 | one other simulation beside it |
| ff1 | ff_n40C_1v89 | 3 | 28.3 | 11.1 | up to eight simulations beside it |
| tt3 | tt_27C_1v80 | 3 | 28.8 | 15.1 | about thirteen processes on eight cores |
| tt-final | tt_27C_1v80 | 2 | not measured | over 30, stopped | about thirteen processes on eight cores |
| full-final | tt_27C_1v80 | 2 | 61.1 | 47.3 | about thirteen processes on eight cores |

The tt3 run is a run of the same decks (its folder is build/ringnoise/tt3) and printed the
same figures as tt-final within one unit of the last digit (Gamma_dc -0.0130, sensitivity of vr
-0.1494). No run of the short form was made on an unloaded machine. On a
loaded machine the CPU time grows with the load, and the ff and tt runs went past the aim of
25 CPU minutes a corner.

## 6. Step size and checks not run

The runs of this section simulated the extracted netlist before every poly resistor was
written out (bits 1 and 2 of the coarse bank at two and four times their drawn off-level
resistance), and were not repeated.

The step-size check is the run build/ringnoise/half_tt, the short form at tt with
`ring_noise.py --half-step` (kicked runs at 400 steps a cycle). Its script split the header by
device into one mirror group, and its decks differ from tt-final's only in the step. The
following table holds it against tt-final at 200 steps a cycle.

| figure | 200 steps (tt-final) | 400 steps (half_tt) | difference |
|---|---|---|---|
| frequency (GHz) | 3.2162 | 3.2164 | +0.2 MHz |
| Gamma_rms, Gamma_dc | 0.0392, -0.0131 | 0.0392, -0.0128 | 0.0%, +0.0003 |
| sensitivity of vr (rad/pC) | -0.1493 | -0.1481 | -0.8% |
| linearity | 0.987 | 0.978 | |
| L(100 kHz), L(1 MHz), L(10 MHz) | -69.9, -97.4, -123.5 | -69.9, -97.4, -123.6 | 0.1 dB at most |
| flicker_gain_db | 4.4 | 4.4 | 0.0 dB |

The step of 200 a cycle is therefore fine for these figures. No step-size or full-form check
was run at ss or ff.
