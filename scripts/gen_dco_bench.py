#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_dco_bench.py   Writes the dco bench deck
# ------------------------------------------------------------------------------
"""Write benches/dco.sp from the code schedule below.

Usage, from the project root: python3 scripts/gen_dco_bench.py [name=value ...]
with name one of start_ns, settle_ns, coarse_settle_ns, measure_ns, track_settle_ns, track_measure_ns, settled_ns,
supply_settle_ns,
max_step_ps, out.
"""
import sys

options = dict(start_ns=16.0, settle_ns=1.0, coarse_settle_ns=3.0, measure_ns=1.5, track_settle_ns=2.0, track_measure_ns=3.0, settled_ns=8.0,
               supply_settle_ns=6.0, max_step_ps=6.0, out='benches/dco.sp')
for argument in sys.argv[1:]:
    name, value = argument.split('=')
    if name not in options:
        sys.exit(f'gen_dco_bench: unknown option {name}')
    options[name] = value if name == 'out' else float(value)

# ---- code schedule -----------------------------------------------------------
# A window is read from 1 ns after a medium change, 3 ns after a coarse change and 2 ns after a
# tracking change. A coarse bit that turns off leaves its nodes at ground, and the line pulls
# them below it until their pull-ups have lifted them: with every window read 1 ns after its
# change, a coarse node read 0.46 V below ground (extracted ring, tt).
# The tracking sweep runs at medium 15, where the medium sweep ends: entered from medium 8 by a
# jump of seven medium steps, vr's slow tail moved the steps read in the next 20 ns by up to 40%
# (scratch run, tt). Tracking code 8 is entered from 7, a change of all four bits, and held on
# for a second window read from settled_ns after the change, so the step read at 1 ns is printed
# as a share of the settled one.
# Read as they are, the tracking steps depart from their mean by 28 to 39% wherever the window
# sits in an 8-ns hold: each change moves vr by up to 0.6 mV for longer than that, and the ring
# follows vr at about -0.22 MHz/mV (scratch run, tt, each code held 8 ns). The tracking windows
# are therefore written to dco_track.txt, and benches/dco_track.py refers each one to a common
# vr. In the same run the steps then depart from their mean by 2.0%.
CENTRE = (4, 8, 8)
SUPPLY_STEP_V = 0.05
coarse_c, medium_c, track_c = CENTRE
MEASURE, COARSE, TRACK, EARLY, SETTLED, SUPPLY = 'measure', 'coarse', 'track', 'early', 'settled', 'supply'

schedule = [(CENTRE, 0.0, MEASURE)]
medium_windows, track_windows = [], []
for medium in range(16):
    medium_windows.append(len(schedule))
    schedule.append(((coarse_c, medium, track_c), 0.0, MEASURE))
for track in range(16):
    track_windows.append(len(schedule))
    schedule.append(((coarse_c, 15, track), 0.0, EARLY if track == track_c else TRACK))
    if track == track_c:
        settled_window = len(schedule)
        schedule.append(((coarse_c, 15, track), 0.0, SETTLED))
early_window = track_windows[track_c]
track_windows[track_c] = settled_window
coarse_windows = {}
for coarse in (5, 6, 7, 3, 2, 1, 0):
    mediums = (0, 15) if coarse in (5, 7, 2, 0) else (15, 0)
    for medium in mediums:
        coarse_windows[coarse, medium] = len(schedule)
        schedule.append(((coarse, medium, track_c), 0.0, COARSE if medium == mediums[0] else MEASURE))
for medium in (0, 15):
    coarse_windows[coarse_c, medium] = medium_windows[medium]
supply_before = len(schedule)
schedule.append((CENTRE, 0.0, SUPPLY))
supply_after = len(schedule)
schedule.append((CENTRE, SUPPLY_STEP_V, SUPPLY))

# ---- window times (ns) -------------------------------------------------------
begin, end, measure_begin = [], [], []
time = 0.0
for number, (code, supply, kind) in enumerate(schedule):
    if number == 0:
        settle, measure = options['start_ns'] - options['measure_ns'], options['measure_ns']
    elif kind == SUPPLY:
        settle, measure = options['supply_settle_ns'], options['measure_ns']
    elif kind == COARSE:
        settle, measure = options['coarse_settle_ns'], options['measure_ns']
    elif kind == TRACK:
        settle, measure = options['track_settle_ns'], options['track_measure_ns']
    elif kind == EARLY:
        settle, measure = options['settle_ns'], options['track_measure_ns']
    elif kind == SETTLED:
        settle = options['settled_ns'] - options['settle_ns'] - options['track_measure_ns']
        measure = options['track_measure_ns']
    else:
        settle, measure = options['settle_ns'], options['measure_ns']
    begin.append(time)
    measure_begin.append(time + settle)
    time += settle + measure
    end.append(time)
stop_time = end[-1] + 0.05
EDGE_NS = 0.05


def pwl(level_of):
    points = []
    for number, entry in enumerate(schedule):
        level = level_of(entry)
        if number == 0:
            points.append((0.0, level))
        elif level != points[-1][1]:
            points.append((begin[number], points[-1][1]))
            points.append((begin[number] + EDGE_NS, level))
    return ' '.join(f'{t:.3f}n {v}' for t, v in points)


def bit(kind, position):
    return lambda entry: '{vdd}' if (entry[0][kind] >> position) & 1 else '0'


def supply(entry):
    return '{vdd}' if entry[1] == 0.0 else '{vdd%+.3f}' % entry[1]


taps = [f'a{k}' for k in range(8)] + [f'b{k}' for k in range(8)]
coarse_nodes = [f'xring.xact.xs{s}_{side}c{b}' for s in range(8) for b in range(3) for side in 'xy']
mos_nodes = [f'xring.xact.xs{s}_xm{b}' for s in range(8) for b in range(4)]
mos_nodes += [f'xring.xact.xs{s}_xt{b}' for s in (0, 4) for b in range(4)]
bank_nodes = coarse_nodes + mos_nodes
header = '@m.xbias.xmph.msky130_fd_pr__pfet_01v8'
count = len(schedule)
nominal = [number for number, entry in enumerate(schedule) if entry[1] == 0.0]
label = {number: code + 1 for code, number in enumerate(track_windows)}
label[early_window] = len(track_windows) + 1

lines = []
w = lines.append
w('dco: tuning of the rotary ring on transistors')
w('* ------------------------------------------------------------------------------')
w('* dco.sp   DCO tuning, off-bank levels, header margin, pushing')
w('* ------------------------------------------------------------------------------')
w('* Generated by scripts/gen_dco_bench.py; edit the generator and run it again.')
w('*')
w('* Step error: the maximum step halved to 3 ps (max_step_ps=3, tt_27C_1v80, extracted ring)')
w('* read f_min 0.18%, the centre code 0.23% and f_max 0.34% higher. The coarse overlap rose by')
w('* 0.004 points and the medium overlap fell by 0.009 points. At a common vr the tracking steps')
w('* moved by at most 1.3% of their mean and track_dnl_pct fell from 1.7% to 0.8%.')
w('* Device bypass (bypass=1) moved no frequency by more than 0.02% and neither overlap by more')
w('* than 0.006 points against the same deck without it (tt_27C_1v80).')
w('')
w('* ---- include -----------------------------------------------------------------')
w('.include ../circuits/ring.sp')
w('.include ../circuits/tdc.sp')
w('')
w('* ---- options -----------------------------------------------------------------')
w('.option method=trap klu bypass=1')
w('')
w('* ---- supplies ----------------------------------------------------------------')
w('* Both supplies step up by 50 mV at the centre code for the last window.')
w(f'VDDR vddr 0 pwl({pwl(supply)})')
w(f'VDDL vddl 0 pwl({pwl(supply)})')
w('VEN  en_s 0 {vdd}')
w('REN  en_s en 1k')
w('')
w('* ---- bank codes through 1 kohm, 50 ps edges ----------------------------------')
for kind, letter, width in ((0, 'c', 3), (1, 'm', 4), (2, 't', 4)):
    for position in range(width):
        name = f'{letter}{position}'
        w(f'V{name} {name}_s 0 pwl({pwl(bit(kind, position))})')
        w(f'R{name} {name}_s {name} 1k')
w('')
w('* ---- start-up kick across tap 0 ----------------------------------------------')
w('* The first window is long because vr settles for over 10 ns after the kick. The')
w('* tracking sweep follows the medium sweep, so less start-up drift enters its range.')
w('IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)')
w('')
w('* ---- device under test -------------------------------------------------------')
w('XBIAS en vddr 0 vr bias_beta')
w(f'XRING {" ".join(taps)} vr vddr 0 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring')
w('')
w('* ---- loads ---------------------------------------------------------------------')
for k, tap in enumerate(taps):
    w(f'XTB{k} {tap} lane{k} smp{k} vddl 0 tap_buf')
    w(f'XLL{k} lane{k} vddl 0 lane_load')
    w(f'XDD{k} smp{k} vddl 0 div32_dummy')
w('VCK  ck_s 0 0')
w('RCK  ck_s ck 50')
w(f'XTDC {" ".join(f"smp{k}" for k in range(16))} ck {" ".join(f"q{k}" for k in range(16))} vddl 0 tdc')
w('')
w('* ---- control -------------------------------------------------------------------')
w('.control')
w('set num_threads=1')
w('save ' + ' '.join(f'v({tap})' for tap in taps) + ' v(vddr) v(vr) i(VDDR)')
w(f'save {header}[vdsat]')
for first in range(0, len(bank_nodes), 8):
    w('save ' + ' '.join(f'v({node})' for node in bank_nodes[first:first + 8]))
w(f'tran 5p {stop_time:.3f}n 0 {options["max_step_ps"]:g}p')
w('set wr_singlescale')
w('set wr_vecnames')
w('')
w('* zero crossings of the eight line pairs, rising and falling')
w('* A window\'s frequency is the mean over these sixteen edge sets, which averages out the')
w('* interpolation error of single crossings that a 0.02% tracking step cannot tolerate.')
w('let time_all = time')
w('let points = length(time_all)')
w('let ta = time_all[0,points-2]')
w('let tb = time_all[1,points-2+1]')
w('let dt = tb - ta')
for pair in range(8):
    w(f'let diff = v(a{pair}) - v(b{pair})')
    w('let da = diff[0,points-2]')
    w('let db = diff[1,points-2+1]')
    w(f'let edge{pair} = (da lt 0) and (db ge 0)')
    w(f'let cross{pair} = ta - da*dt/((db-da)*edge{pair} + (1-edge{pair}))')
    w(f'let edge{pair + 8} = (da gt 0) and (db le 0)')
    w(f'let cross{pair + 8} = ta - da*dt/((db-da)*edge{pair + 8} + (1-edge{pair + 8}))')
w('let rise1 = edge1')
for pair in range(8):
    w(f'let d{pair} = v(a{pair}) - v(b{pair})')
w('')
w('* header margin, Vds - Vdsat of XMPH')
w(f'let vdsat = {header}[vdsat]')
w('let headroom = v(vddr) - v(vr) - vdsat')
w('let headroom_a = headroom[0,points-2]')
w('')
w('* windows')
w(f'let windows = {count}')
w('compose begin_ns values ' + ' '.join(f'{t:.3f}' for t in measure_begin))
w('compose end_ns values ' + ' '.join(f'{t:.3f}' for t in end))
w('compose nominal values ' + ' '.join('1' if entry[1] == 0.0 else '0' for entry in schedule))
w('let steady = vector(points-1)*0')
w('let freq = vector(windows)*0')
w('let margin = vector(windows)*0')
w('let bad = 0')
w('let i = 0')
w('while i < windows')
w('  let pooled = 0')
for edge_set in range(16):
    w(f'  let inside = edge{edge_set} and (cross{edge_set} gt begin_ns[i]*1e-9) and (cross{edge_set} lt end_ns[i]*1e-9)')
    w('  let crossings = floor(mean(inside)*length(inside) + 0.5)')
    w(f'  let first = vecmin(cross{edge_set}*inside + (1-inside))')
    w(f'  let last = vecmax(cross{edge_set}*inside)')
    w('  let pooled = pooled + (crossings-1)/(last-first+1e-15)/1e9/16')
    w('  let bad = bad + (crossings lt 2.5)')
    if edge_set == 0:
        w('  let first0 = first')
w('  let freq[i] = pooled')
w('  let bad = bad + (freq[i] gt 4.5) + (freq[i] lt 2.2)')
w('  let span = (ta gt begin_ns[i]*1e-9) and (tb lt end_ns[i]*1e-9)')
w('  let margin[i] = mean(headroom_a*dt*span)/mean(dt*span)')
w('  let steady = steady + span')
w('  if i < 0.5')
w('    let later = rise1 and (cross1 gt first0)')
w('    let direction = (vecmin(cross1*later + (1-later)) - first0)*freq[0]*1e9')
w('    let bad = bad + (direction gt 0.25) + (direction lt 0.02)')
w('    let current = i(VDDR)')
w('    let charge = mean((current[0,points-2] + current[1,points-2+1])/2*dt*span)')
w('    let ring_power = -charge/mean(dt*span)*v(vddr)[0]*1e3')
w('  end')
w('  let i = i + 1')
w('end')
w('')
w('* tracking windows for benches/dco_track.py: code + 1, and 17 for code 8 read early')
w('compose track_label values ' + ' '.join(str(label.get(number, 0)) for number in range(count)))
w('let track_window = v(vr)*0')
w('let i = 0')
w('while i < windows')
w('  let track_window = track_window + track_label[i]*((time ge begin_ns[i]*1e-9) and (time le end_ns[i]*1e-9))')
w('  let i = i + 1')
w('end')
w('let margin_min = vecmin(margin*nominal + 10*(1-nominal) + 10*(vector(windows) lt 0.5))')
w('')
w('* bank nodes against the supply and ground, and their junctions')
w('* A coarse pull-up sits in an n-well at vr; the MOS banks\' pull-ups sit in one at the supply.')
w('let outside = -10')
w('let forward = -10')
w('let supply = v(vddr)[0,points-2]')
w('let transient = -10')
for nodes, well in ((coarse_nodes, 'v(vr)[0,points-2]'), (mos_nodes, 'supply')):
    w(f'let well = {well}')
    w('foreach node ' + ' '.join(nodes))
    w('  let level = v($node)[0,points-2]')
    w('  let high = vecmax((level - supply)*steady - 10*(1-steady))')
    w('  let below_ground = vecmax(-level*steady - 10*(1-steady))')
    w('  let node_outside = high + (below_ground - high)*(below_ground gt high)')
    w('  let peak = vecmax(level - supply)')
    w('  let transient = transient + (peak - transient)*(peak gt transient)')
    w('  if node_outside > outside')
    w('    let outside = node_outside')
    w('    set outside_node = $node')
    w('  end')
    w('  let above_well = vecmax((level - well)*steady - 10*(1-steady))')
    w('  let node_forward = above_well + (below_ground - above_well)*(below_ground gt above_well)')
    w('  if node_forward > forward')
    w('    let forward = node_forward')
    w('    set forward_node = $node')
    w('  end')
    w('end')
w('let bank_excursion = (outside + abs(outside))/2')
w('let bank_forward = (forward + abs(forward))/2')
w('')
w('* figures')


def f(number):
    return f'freq[{number}]'


centre = f(medium_windows[medium_c])
figures = [('f_min_ghz', 'vecmin(freq)'), ('f_max_ghz', 'vecmax(freq)'), ('f_center_ghz', centre)]
figures += [('coarse_overlap_pct', 'vecmin(coarse_overlap)'), ('medium_overlap_pct', 'vecmin(medium_overlap)')]
figures += [('coarse_step_pct', f'({f(coarse_windows[0, 0])} - {f(coarse_windows[7, 0])})/7/{centre}*100'),
            ('medium_step_pct', f'medium_range/15/{centre}*100'),
            ('tracking_step_pct', f'track_range/15/{centre}*100'),
            ('medium_ratio', 'medium_range/track_range'),
            ('medium_dnl_pct', 'vecmax(abs(medium_steps/(medium_range/15) - 1))*100'),
            ('kdco_mhz_per_lsb', 'track_range/15*1e3'),
            ('ring_power_mw', 'ring_power'),
            ('pushing_mhz_per_v', f'(freq[{supply_after}] - freq[{supply_before}])/{SUPPLY_STEP_V}*1e3')]
figures += [(f'f_c{coarse}_m{medium}_ghz', f(coarse_windows[coarse, medium])) for coarse in range(8) for medium in (0, 15)]

w('if bad > 0')
w('  echo dco: a window with too few crossings or outside 2.2 to 4.5 GHz or the ring backwards')
w('  echo dco: failed windows and direction: $&bad and tap 1 at $&direction of a period')
w('else')
w('  let coarse_overlap = vector(7)')
for coarse in range(7):
    w(f'  let coarse_overlap[{coarse}] = ({f(coarse_windows[coarse + 1, 0])} - {f(coarse_windows[coarse, 15])})'
      f'/{f(coarse_windows[coarse, 15])}*100')
w(f'  let track_range = {f(track_windows[0])} - {f(track_windows[15])}')
w(f'  let medium_range = {f(medium_windows[0])} - {f(medium_windows[15])}')
w('  let medium_steps = vector(15)')
w('  let medium_overlap = vector(15)')
for code in range(15):
    w(f'  let medium_steps[{code}] = {f(medium_windows[code])} - {f(medium_windows[code + 1])}')
    w(f'  let medium_overlap[{code}] = (track_range - medium_steps[{code}])/{f(medium_windows[code])}*100')
for name, expression in figures:
    w(f'  let figure = {expression}')
    w(f'  echo "{name} = $&figure"')
w('  let ring_supply = v(vr)')
w('  wrdata dco_track.txt d0 d1 d2 d3 d4 d5 d6 d7 ring_supply track_window')
w('end')
w('echo "header_margin_v = $&margin_min"')
w('echo "bank_excursion_v = $&bank_excursion"')
w('echo "bank_forward_v = $&bank_forward"')
w('echo "bank_transient_v = $&transient"')
w('echo dco: bank node farthest outside the rails $outside_node and largest forward bias on $forward_node')
w('')
w('* every window: coarse, medium, tracking, supply offset, frequency')
w('let i = 0')
w('while i < windows')
w('  let figure = freq[i]')
w('  let headroom_i = margin[i]')
w('  echo "dco window $&i: $&figure GHz, header margin $&headroom_i V"')
w('  let i = i + 1')
w('end')
w('echo dco: window codes, in order:' + ''.join(
    f' {c[0]}{c[1]:02d}{c[2]:02d}{"+" if s > 0 else "-" if s < 0 else ""}' for c, s, _ in schedule))
w('.endc')
w('.end')
open(options['out'], 'w').write('\n'.join(lines) + '\n')
print(f'gen_dco_bench: {count} windows, stop {stop_time:.3f} ns')
