#!/usr/bin/env python3
"""ring_tt.py: runs ring_tt.sp over bands and control voltages, two ngspice at a time, one thread each.

Each point runs in its own folder build/run/ring_tt/b<band>_v<vc>/ with the deck's `.param band vc` line
rewritten. Prints every point's figures, then the derived ones:
  K_vco   = (f(1.15 V) - f(0.55 V)) / 0.6 V, the chord the logic measures, where both were run;
            K_end = (f(1.35) - f(0.35)) / 1 V otherwise
  span    = (f(1.35) - f(0.35)) / f(0.85)                         (each band, >= 16 %)
  overlap = (f_b(1.35) - f_b+1(0.35)) / (f_b+1(0.85) - f_b(0.85))  (adjacent bands, >= 30 %)
Usage: ring_tt.py [--bands 0,8,16,24,31 | --all] [--vc 0.35,0.85,1.35] [--biasgen] [--corner NAME]
A point whose deck fails prints its error and makes the script exit 1.
"""
import argparse, os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, '..', '..'))
DECK = os.path.join(HERE, 'ring_tt.sp')


BIASGEN = False
CORNER = 'tt'


def run_point(band, vc):
    d = os.path.join(ROOT, 'build', 'run', os.environ.get('RUN_TAG', 'ring_tt'), CORNER + '_' * (CORNER != 'tt') + ('bg_' if BIASGEN else '') + 'b%02d_v%.2f' % (band, vc))
    os.makedirs(d, exist_ok=True)
    text = open(DECK).read()
    text = re.sub(r'^\.param band=\S+ vc=\S+', '.param band=%d vc=%g' % (band, vc), text, flags=re.M)
    text = text.replace('build/kit/tt.spice', 'build/kit/%s.spice' % CORNER)
    text = text.replace('.include ../../', '.include %s/' % ROOT)
    if BIASGEN:
        # bias_gen in place of the ideal 10 uA: its ib_ring feeds ib_in, ib_cp into a diode as the pump's
        text = text.replace('iib vdd_ib ib_in 10u\n',
                            '.include %s/build/netlist/bias_gen.spice\n'
                            'xbg vdd_ib vss en ib_in ib_cp ib_buf bias_gen\n'
                            'xcpd ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2\n' % ROOT)
    with open(os.path.join(d, 'deck.sp'), 'w') as f:
        f.write(text)
    with open(os.path.join(d, '.spiceinit'), 'w') as f:   # as signoff runs sky130: HSPICE-compatible parsing
        f.write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
    p = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=d, capture_output=True, text=True)
    res = {m.group(1): float(m.group(2)) for m in re.finditer(r'^(\w+) = (\S+)$', p.stdout, re.M)}
    err = [l for l in p.stdout.splitlines() if l.startswith('ring_tt_error')]
    if p.returncode != 0 or err or 'f_mhz' not in res:
        res = {'error': (err[0] if err else 'ngspice exit %d' % p.returncode)}
    return band, vc, res


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--bands', default='0,8,16,24,31')
    ap.add_argument('--all', action='store_true')
    ap.add_argument('--vc', default='0.35,0.85,1.35')
    ap.add_argument('--corner', default='tt', help='kit header build/kit/CORNER.spice (a quick look; the deck is a tt deck)')
    ap.add_argument('--biasgen', action='store_true', help='cells/bias_gen feeds ib_in instead of the ideal source')
    a = ap.parse_args()
    global BIASGEN, CORNER
    BIASGEN = a.biasgen
    CORNER = a.corner
    bands = list(range(32)) if a.all else [int(x) for x in a.bands.split(',')]
    vcs = [float(x) for x in a.vc.split(',')]
    pts = [(b, v) for b in bands for v in vcs]
    with ThreadPoolExecutor(max_workers=2) as ex:
        out = list(ex.map(lambda p: run_point(*p), pts))
    f, bad = {}, 0
    for band, vc, r in out:
        if 'error' in r:
            print('band %2d vctrl %.2f: %s' % (band, vc, r['error'])); bad += 1; continue
        f[band, vc] = r['f_mhz']
        sp = [r['spacing_%d' % k] for k in range(1, 9)]
        du = [r['duty_%d' % k] for k in range(8)]
        per = 1e6 / r['f_mhz'] / 8
        print('band %2d vctrl %.2f: f_mhz = %.1f  p_ring_mw = %.3f  p_bias_mw = %.3f  p_phases_mw = %.3f  '
              'swing = %.3f..%.3f V  cm = %.3f V  vtb = %.3f V  vtc = %.3f V  spacing_err_ps = %.2f  duty = %.3f..%.3f'
              % (band, vc, r['f_mhz'], r['p_ring_mw'], r['p_bias_mw'], r['p_phases_mw'], r['swing_min'],
                 r['swing_max'], r['ring_cm'], r['vtb'], r['vtc'], max(abs(s - per) for s in sp), min(du), max(du)))
    for b in bands:
        if (b, 0.35) in f and (b, 1.35) in f and (b, 0.85) in f:
            span = (f[b, 1.35] - f[b, 0.35]) / f[b, 0.85] * 100
            k = ((f[b, 1.15] - f[b, 0.55]) / 0.6) if (b, 1.15) in f and (b, 0.55) in f else None
            print('band %2d: f = %.1f..%.1f MHz  span_pct = %.1f  K_end_mhz_v = %.1f%s'
                  % (b, f[b, 0.35], f[b, 1.35], span, f[b, 1.35] - f[b, 0.35],
                     ('  K_chord_mhz_v = %.1f' % k) if k is not None else ''))
        if (b + 1) in bands and all((x, v) in f for x in (b, b + 1) for v in (0.35, 0.85, 1.35)):
            ov = (f[b, 1.35] - f[b + 1, 0.35]) / (f[b + 1, 0.85] - f[b, 0.85]) * 100
            print('bands %2d/%2d: overlap_pct = %.0f' % (b, b + 1, ov))
    sys.exit(1 if bad else 0)


if __name__ == '__main__':
    main()
