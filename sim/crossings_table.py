#!/usr/bin/env python3
import glob
import os
import re
import sys

CORNERS = ['tt', 'ss_cold', 'ff_hot', 'ff_hot_lowvin', 'ss_cold_lowrc', 'ff_hot_highrc']
CORNER_TEXT = {
    'tt': 'tt, 1.8 V, 27 C',
    'ss_cold': 'ss, 1.62 V, 0 C, passives high',
    'ff_hot': 'ff, 1.98 V, 85 C, passives low',
    'ff_hot_lowvin': 'ff, 1.62 V, 85 C, passives low',
    'ss_cold_lowrc': 'ss, 1.62 V, 0 C, passives low',
    'ff_hot_highrc': 'ff, 1.98 V, 85 C, passives high',
}

# column title, bench, load, figure
COLUMNS = [
    ('tail margin (mV)', 'tail', None, 'tail_margin_mv'),
    ('trim reach (mV)', 'trim_span', None, 'span_mv'),
    ('PM 50 uA (deg)', 'loop', '50u', 'pm_deg'),
    ('GM 50 uA (dB)', 'loop', '50u', 'gm_db'),
    ('PM 1 mA (deg)', 'loop', '1m', 'pm_deg'),
    ('PM 2 mA (deg)', 'loop', '2m', 'pm_deg'),
    ('PM no load (deg)', 'loop', '50u', 'noload_pm_deg'),
    ('PSRR 1 mA (dB)', 'psrr', '1m', 'psrr_db'),
    ('undershoot (mV)', 'step', None, 'undershoot_mv'),
    ('overshoot (mV)', 'step', None, 'overshoot_mv'),
    ('2 mA in 1 us, dip (mV)', 'step', None, 'fast_undershoot_mv'),
    ('back, rise (mV)', 'step', None, 'fast_overshoot_mv'),
    ('VOUT 50 uA (V)', 'startup', '50u', 'vout_v'),
    ('VOUT 2 mA (V)', 'startup', '2m', 'vout_v'),
    ('start-up 2 mA (us)', 'startup', '2m', 't_ready_us'),
]

LINE = re.compile(r'^(\w+) (\w+)(?: iload=(\w+))?: (.*)$')


def read_logs(folder):
    figures = {}
    missed = []
    for path in sorted(glob.glob(os.path.join(folder, '*.log'))):
        found = False
        for line in open(path):
            line = line.rstrip('\n')
            match = LINE.match(line)
            if match:
                bench, corner, load, rest = match.groups()
                for item in rest.split(', '):
                    name, _, value = item.partition('=')
                    try:
                        figures[bench, corner, load, name] = float(value)
                    except ValueError:
                        sys.exit('%s: no number in %r' % (path, item))
                found = True
            elif line.startswith('row ') and (', missed' in line or 'not measured' in line):
                missed.append(line)
        if not found:
            sys.exit('%s: no figures' % path)
    return figures, missed


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else 'build/crossings'
    figures, missed = read_logs(folder)
    header = ['corner'] + [title for title, _, _, _ in COLUMNS]
    rows = []
    for corner in CORNERS:
        row = [CORNER_TEXT[corner]]
        for _, bench, load, name in COLUMNS:
            key = (bench, corner, load, name)
            if key not in figures:
                sys.exit('no %s.%s at %s %s' % (bench, name, corner, load or ''))
            row.append('%.4g' % figures[key])
        rows.append(row)
    extra = [(label, figures.get(key)) for label, key in
             [('PSRR at 2 mA, ss_cold (dB)', ('psrr', 'ss_cold', '2m', 'psrr_db'))]]

    print('Corner crossings')
    print('================')
    print()
    print('Written by sim/crossings_table.py from the logs of `make crossings`, which')
    print('runs each block\'s shortest bench once with `signoff sim sim/crossings.toml')
    print('BENCH --corner NAME --samples 0`, outside CI. The error amplifier core, the')
    print('pass device, the divider, the latch and the power-good comparator are')
    print('extracted from their layouts, the kit buffers are the kit\'s cell netlists,')
    print('and no mismatch is drawn.')
    print()
    print('.. list-table::')
    print('   :header-rows: 1')
    print()
    for row in [header] + rows:
        print('   * - ' + row[0])
        for cell in row[1:]:
            print('     - ' + cell)
    print()
    for label, value in extra:
        if value is None:
            sys.exit('no figure for ' + label)
        print('- %s: %.4g' % (label, value))
    print('- Rows missed, stretch rows included: %s' % ('none' if not missed else ''))
    for line in missed:
        print('  - ' + line)


if __name__ == '__main__':
    main()
