#!/usr/bin/env python3
import argparse
import os
import sys

from sheet import (NLVT, NMOS, PLVT, PMOS, Sheet, body, diode, inverter, stub, tgate, tie,
                   vertical)

SCRIPT = 'xschem/draw/draw_leaves.py'


def sheet(name, ports, x=100, y=-1000):
    s = Sheet(name)
    s.note(x - 80, y - 100, name.upper(), 0.6)
    s.note(x - 80, y - 62, 'typed out by ' + SCRIPT, 0.2)
    for i, (kind, label) in enumerate(ports):
        s.pin(kind, label, x if kind == 'I' else x + 20, y + i * 40)
    return s


def rail(s, x0, x1, y, net):
    s.wire((x0, y), (x1, y))
    s.label((x0, y), net, 'L')


def pair(s, symbol, x_left, x_right, y, W, L, nf, source_y, tail):
    """PMOS pair with sources joined under the tail, bodies on the common source."""
    m1 = s.mos(symbol, 'M1', x_left, y, W, L, nf=nf)
    m2 = s.mos(symbol, 'M2', x_right, y, W, L, nf=nf, flip=1)
    tie(s, m1)
    tie(s, m2)
    node = (tail['D'][0], source_y)
    s.wire(tail['D'], node)
    s.wire((m1['S'][0], source_y), node, (m2['S'][0], source_y))
    vertical(s, m1['S'], source_y)
    vertical(s, m2['S'], source_y)
    stub(s, node, 'S', dy=40, side='R')
    return m1, m2


def mirror(s, x_left, x_right, y, W, L, vss_y, drain_left, drain_right, output_y):
    """NMOS mirror, diode on the left."""
    m3 = s.mos(NMOS, 'M3', x_left, y, W, L, flip=1)
    m4 = s.mos(NMOS, 'M4', x_right, y, W, L)
    tie(s, m3)
    tie(s, m4)
    vertical(s, m3['S'], vss_y)
    vertical(s, m4['S'], vss_y)
    x_mid = (m3['G'][0] + m4['G'][0]) // 2
    s.wire(m3['G'], (x_mid, y), m4['G'])
    knee = (m3['D'][0], y - 80)
    s.wire(drain_left, (drain_left[0], output_y), knee, m3['D'])
    s.wire((x_mid, y), (x_mid, y - 80), knee)
    s.wire(drain_right, (drain_right[0], output_y), m4['D'])
    return m3, m4, (drain_left[0], output_y), (drain_right[0], output_y)


def differential(s, tail_units, pair_size, mirror_size, vin_y, vss_y):
    """Tail from PB, LVT pair with FB on the diode side, NMOS mirror. Returns the diode and output nodes."""
    t = s.mos(PMOS, 'T', 580, -700, 2, 4, mult=tail_units)
    tie(s, t)
    vertical(s, t['S'], vin_y)
    s.label(t['G'], 'PB', 'L')
    m1, m2 = pair(s, PLVT, 400, 800, -540, *pair_size, -620, t)
    s.label(m1['G'], 'FB', 'L')
    s.label(m2['G'], 'VREF', 'R')
    _, _, diode_node, output = mirror(s, 440, 760, -260, *mirror_size, vss_y, m1['D'], m2['D'], -420)
    return diode_node, output


def drive(s, vin_y, vss_y, head=-760):
    s.note(260, head, 'SWITCH DRIVE', 0.4)
    inverter(s, 'CI', 380, -580, -380, vin_y, vss_y, 'CAL', 'CALN')


# BIAS

def bias():
    s = sheet('lipreg_bias', [('B', 'VIN'), ('B', 'VSS'), ('I', 'IBIAS'), ('I', 'BIAS_EN'),
                              ('O', 'PB'), ('O', 'NB'), ('O', 'NTRIM')])
    vin_y, vss_y = -640, -80
    rail(s, 260, 1700, vin_y, 'VIN')
    rail(s, 260, 1700, vss_y, 'VSS')

    s.note(260, -720, 'ENABLE', 0.4)
    inverter(s, 'I1', 380, -540, -180, vin_y, vss_y, 'BIAS_EN', 'EN_N')
    s.note(260, -40, 'enable inverter\nlogic size')

    s.note(540, -720, 'INPUT', 0.4)
    d0 = s.mos(NMOS, 'D0', 600, -180, 2, 4)
    tie(s, d0)
    vertical(s, d0['S'], vss_y)
    knee = diode(s, d0, dy=-60)
    top = (d0['D'][0], -420)
    s.wire(d0['D'], knee, top)
    s0 = s.mos(NMOS, 'S0', 860, -340, 1, 0.15)
    s.wire(top, (s0['D'][0], -420), s0['D'])
    stub(s, top, 'IBIAS', dx=-60)
    s.label(s0['G'], 'BIAS_EN', 'L')
    body(s, s0, 'VSS')
    s1 = s.mos(NMOS, 'S1', 860, -180, 1, 0.15)
    tie(s, s1)
    vertical(s, s1['S'], vss_y)
    s.label(s1['G'], 'EN_N', 'L')
    nb = (s0['S'][0], -260)
    s.wire(s0['S'], nb, s1['D'])
    s.note(520, -40, '1 uA input diode\nL=4 as in the PB mirrors')
    s.note(780, -40, 'S0, S1 hold NB at VSS\nwhile BIAS_EN is low')

    s.note(1040, -720, 'PMOS REFERENCE', 0.4)
    n1 = s.mos(NMOS, 'N1', 1120, -180, 2, 4)
    tie(s, n1)
    vertical(s, n1['S'], vss_y)
    s.wire(nb, (1060, -260), (1060, -180), n1['G'])
    stub(s, (960, -260), 'NB', dy=40, side='R')
    p1 = s.mos(PMOS, 'P1', 1120, -540, 2, 4)
    tie(s, p1)
    vertical(s, p1['S'], vin_y)
    pb = (p1['D'][0], -400)
    knee = diode(s, p1, dy=60)
    s.wire(p1['D'], knee, pb, n1['D'])
    s2 = s.mos(PMOS, 'S2', 1340, -540, 1, 0.15)
    tie(s, s2)
    vertical(s, s2['S'], vin_y)
    s.label(s2['G'], 'BIAS_EN', 'L')
    s.wire(pb, (s2['D'][0], -400), s2['D'])
    s.note(1040, -40, 'N1:P1 1:1, PB reference 1 uA\nS2 holds PB at VIN while off')

    s.note(1480, -720, 'TRIM BIAS', 0.4)
    p2 = s.mos(PMOS, 'P2', 1580, -540, 2, 4)
    tie(s, p2)
    vertical(s, p2['S'], vin_y)
    s.wire((s2['D'][0], -400), (1500, -400), (1500, -540), p2['G'])
    stub(s, (1420, -400), 'PB', dy=40, side='R')
    d2 = s.mos(NMOS, 'D2', 1580, -180, 1, 8, mult=40)
    tie(s, d2)
    vertical(s, d2['S'], vss_y)
    knee = diode(s, d2, dy=-60)
    mid = (p2['D'][0], -360)
    s.wire(p2['D'], mid, knee, d2['D'])
    stub(s, mid, 'NTRIM', dx=60)
    s.note(1480, -40, '1 uA into 40 units\ntrim unit about 25 nA\nL=8 as the DAC units')
    return s


# FIRST STAGE

def stage1():
    s = sheet('lipreg_stage1', [('B', 'VIN'), ('B', 'VSS'), ('I', 'VREF'), ('I', 'FB'),
                                ('O', 'N1'), ('B', 'ND'), ('I', 'PB')])
    vin_y, vss_y = -800, -160
    rail(s, 260, 900, vin_y, 'VIN')
    rail(s, 260, 900, vss_y, 'VSS')

    nd, n1 = differential(s, 4, (100, 2, 10), (4, 8), vin_y, vss_y)
    stub(s, nd, 'ND', dx=-60)
    stub(s, n1, 'N1', dx=60)

    s.note(960, -760, 'tail 4 uA in four W=2 reference units\n'
                      'one W=8 device gives 26 % less\nfrom the narrow-width effect')
    s.note(960, -620, 'pfet_01v8_lvt pair, well on S\nfor tail headroom at 1.62 V\n'
                      'gm1 about 35 uS at 2 uA a side\nW*L for 3 sigma offset inside 12 mV')
    s.note(960, -430, 'FB on the diode side, N1 follows FB')
    s.note(960, -280, 'L=8 for output resistance\nA1 above 45 dB')
    return s


# TRIM DAC

def trimdac():
    s = sheet('lipreg_trimdac', [('B', 'VIN'), ('B', 'VSS'), ('B', 'ND'), ('B', 'N1'), ('I', 'NTRIM'),
                                 ('I', 'T0'), ('I', 'T1'), ('I', 'T2'), ('I', 'T3'), ('I', 'T4'),
                                 ('I', 'CAL')], y=-1400)
    vin_y, drive_vss_y = -1080, -720
    pitch, x0 = 440, 360
    x_end = x0 + 6 * pitch - 80
    rail(s, x0 - 100, x_end, vin_y, 'VIN')
    rail(s, x0 - 100, x_end, drive_vss_y, 'VSS')
    s.note(x0 - 100, -1160, 'SWITCH DRIVE', 0.4)
    s.note(x0 - 100, -660, 'STEERING CELLS', 0.4)
    s.note(x0 + 300, -650, 'bit high sinks its weight from N1, low from ND')

    cells = [('0', 'T0', 'N1', 'ND', 1, 0.5), ('1', 'T1', 'N1', 'ND', 2, 0.5),
             ('2', 'T2', 'N1', 'ND', 4, 0.5), ('3', 'T3', 'N1', 'ND', 8, 1),
             ('4', 'T4', 'N1', 'ND', 16, 1), ('H', 'CAL', 'ND', 'VIN', 1, 0.5)]
    cell_text = {'0': 'bit 0\nLSB about 25 nA', '1': 'bit 1', '2': 'bit 2',
                 '3': 'bit 3\nW=1 switches for 0.2 uA', '4': 'bit 4\nW=1 switches for 0.4 uA',
                 'H': 'half LSB into ND while CAL\nis high, else to VIN'}
    for i, (k, control, drain_a, drain_b, units, switch_w) in enumerate(cells):
        x = x0 + i * pitch
        name = 'CI' if k == 'H' else 'I' + k
        control_n = 'CALN' if k == 'H' else control + 'N'
        inverter(s, name, x + 120, -980, -820, vin_y, drive_vss_y, control, control_n)
        a = s.mos(NMOS, 'A' + k, x, -480, switch_w, 0.5)
        b = s.mos(NMOS, 'B' + k, x + 300, -480, switch_w, 0.5, flip=1)
        s.label(a['G'], control, 'L')
        s.label(b['G'], control_n, 'R')
        stub(s, a['D'], drain_a, dy=-40, side='R')
        stub(s, b['D'], drain_b, dy=-40, side='L')
        mid = (x + 140, -480)
        s.wire(a['B'], mid, b['B'])
        stub(s, mid, 'VSS', dy=-70, side='R')
        node = (x + 140, -420)
        s.wire(a['S'], (a['S'][0], -420), node, (b['S'][0], -420), b['S'])
        s.wire(node, (x + 140, -370))
        stub(s, (x + 140, -370), 'U' + k, dx=40)
        s.note(x - 60, -330, cell_text[k])

    # One instance for every unit, so each one draws its own mismatch in Monte Carlo.
    s.note(x0 - 100, -240, 'CURRENT SOURCES', 0.4)
    s.note(x0 + 300, -230, 'unit W=1 L=8 as the 40 NTRIM diode units\n'
                           'one instance a unit for its own mismatch')
    column, row, x_array, y_array = 180, 170, x0 + 120, -60
    for r, (k, _, _, _, units, _) in enumerate(cells):
        y = y_array + r * row
        x_last = x_array + (units - 1) * column
        rail(s, x_array - 60, x_last + 20, y - 60, 'U' + k)
        rail(s, x_array - 60, x_last + 20, y + 60, 'VSS')
        for j in range(units):
            name = 'UH' if k == 'H' else 'U%s_%d' % (k, j)
            u = s.mos(NMOS, name, x_array + j * column, y, 1, 8)
            tie(s, u)
            vertical(s, u['D'], y - 60)
            vertical(s, u['S'], y + 60)
            stub(s, u['G'], 'NTRIM', dx=-20)
        count = 'half step, 1 unit' if k == 'H' else 'bit %s, %d unit%s' % (k, units, 's' * (units > 1))
        s.note(x0 - 160, y - 10, count)
    return s


# SECOND STAGE

def stage2():
    s = sheet('lipreg_stage2', [('B', 'VIN'), ('B', 'VSS'), ('I', 'N1'), ('O', 'N2'),
                                ('I', 'PB'), ('I', 'CAL')])
    vin_y, vss_y = -800, -160
    rail(s, 260, 1640, vin_y, 'VIN')
    rail(s, 260, 1640, vss_y, 'VSS')

    s.note(260, -880, 'GAIN STAGE', 0.4)
    ib = s.mos(PMOS, 'IB', 580, -700, 2, 4, mult=10)
    tie(s, ib)
    vertical(s, ib['S'], vin_y)
    s.label(ib['G'], 'PB', 'L')
    s.note(700, -710, 'Ib 10 uA into C')

    m5 = s.mos(NLVT, 'M5', 400, -260, 2, 2)
    m9 = s.mos(NMOS, 'M9', 820, -260, 1, 0.5, flip=1)
    m10 = s.mos(NMOS, 'M10', 1000, -260, 1, 0.5, mult=14)
    for m in (m5, m9, m10):
        tie(s, m)
        vertical(s, m['S'], vss_y)
    s.label(m5['G'], 'N1', 'L')
    c = (ib['D'][0], -480)
    s.wire(ib['D'], c)
    s.wire((m5['D'][0], -480), c, (m9['D'][0], -480))
    vertical(s, m5['D'], -480)
    knee = (m9['D'][0], -340)
    s.wire(m9['D'], knee, (m9['D'][0], -480))
    s.wire(m9['G'], (900, -260), m10['G'])
    s.wire((900, -260), (900, -340), knee)
    stub(s, c, 'C', dy=40, side='R')
    s.note(300, -120, 'M5 on N1 takes part of Ib\nM9 and M10 sink the rest x14 from N2\n'
                      'M5 lvt sets N1 about 0.15 V lower\nfor drain headroom in the pair')
    s.note(860, -120, 'gate sink falls as N1 rises\nso the stage is non-inverting')

    s.note(1000, -880, 'CAL LOAD', 0.4)
    pu = s.mos(PMOS, 'PU', 1000, -700, 2, 4, mult=56)
    ps = s.mos(PMOS, 'PS', 1000, -560, 1, 0.15)
    tie(s, pu)
    vertical(s, pu['S'], vin_y)
    s.label(pu['G'], 'PB', 'L')
    s.label(ps['G'], 'CALN', 'L')
    body(s, ps, 'VIN')
    s.wire(pu['D'], ps['S'])
    stub(s, (pu['D'][0], -630), 'P', dx=-40)
    n2 = (m10['D'][0], -420)
    s.wire(ps['D'], n2, m10['D'])
    stub(s, n2, 'N2', dx=60)
    s.note(1120, -650, '56 uA on N2 while CAL is high\nequal to the gate sink at 1 mA\n'
                       'so the calibration trips\nat the operating point')

    s.note(1400, -880, 'SWITCH DRIVE', 0.4)
    inverter(s, 'CI', 1500, -580, -380, vin_y, vss_y, 'CAL', 'CALN')
    return s


# FEEDFORWARD

def ffwd():
    s = sheet('lipreg_ffwd', [('B', 'VIN'), ('B', 'VSS'), ('I', 'VREF'), ('I', 'FB'),
                              ('B', 'VOUT'), ('I', 'PB'), ('I', 'CAL')])
    vin_y, vss_y = -800, -160
    rail(s, 260, 3340, vin_y, 'VIN')
    rail(s, 260, 3340, vss_y, 'VSS')

    s.note(260, -880, 'AV* AMPLIFIER', 0.4)
    fd, fo = differential(s, 2, (10, 1, 2), (1, 0.5), vin_y, vss_y)
    s.note(720, -710, 'tail 2 uA')
    stub(s, fd, 'FD', dx=-60)
    s.note(300, -120, 'Av* 20 to 40 at FO')

    s.note(960, -880, 'COUPLING', 0.4)
    cc = s.cap('CC', 1000, -520, 20, 20)
    s.wire(fo, (cc['c1'][0], -420), cc['c1'])
    stub(s, (900, -420), 'FO', dy=40, side='R')
    gf = (1000, -640)
    s.wire(cc['c0'], gf)
    s.note(1020, -460, '0.8 pF keeps the\nAv* offset off GF')

    s.note(1280, -880, 'GMF SINK', 0.4)
    mf = s.mos(NMOS, 'MF', 1420, -260, 5, 1, mult=2)
    tie(s, mf)
    vertical(s, mf['S'], vss_y)
    stub(s, mf['D'], 'VOUT', dy=-60, side='R')
    s.wire(gf, (1360, -640), (1360, -260), mf['G'])
    stub(s, (1280, -640), 'GF', dy=-40, side='R')
    s.note(1340, -120, 'gmf sink on VOUT\n2 uA, twice BD')

    s.note(1560, -880, 'GMF BIAS', 0.4)
    bf_y = -360
    br2 = s.mos(NMOS, 'BR2', 1640, -540, 0.5, 20)
    br3 = s.mos(NMOS, 'BR3', 1640, -400, 0.5, 20)
    rs = s.mos(NMOS, 'RS', 1880, -540, 0.5, 0.15)
    for m in (br2, br3):
        s.label(m['G'], 'BG', 'L')
        body(s, m, 'VSS')
    s.label(rs['G'], 'HOLD', 'L')
    body(s, rs, 'VSS')
    s.wire((1360, -640), (br2['D'][0], -640), (rs['D'][0], -640))
    vertical(s, br2['D'], -640)
    vertical(s, rs['D'], -640)
    s.wire(br2['S'], br3['D'])
    stub(s, (br2['S'][0], -470), 'RB', dx=40)
    s.note(1560, -780, 'triode pair at the BA Vgs, about 5 MOhm\n'
                       'at every corner, high-pass near 35 kHz with CC\n'
                       'W=0.5 as W=0.42 L=20 has no ss model bin\n'
                       'a diode pseudo-resistor let junction leakage\n'
                       'set GF, and the sink drew up to 230 uA')
    s.note(1920, -480, 'resets GF while\nHOLD is high')

    br = s.mos(PMOS, 'BR', 2140, -700, 2, 4)
    ba = s.mos(NMOS, 'BA', 2140, -540, 2, 1)
    bd = s.mos(NMOS, 'BD', 2140, -260, 5, 1)
    tie(s, br)
    tie(s, bd)
    body(s, ba, 'VSS')
    vertical(s, br['S'], vin_y)
    vertical(s, bd['S'], vss_y)
    s.label(br['G'], 'PB', 'L')
    knee = diode(s, ba, dy=-60)
    s.wire(br['D'], knee, ba['D'])
    stub(s, (br['D'][0], -640), 'BG', dx=60)
    knee = diode(s, bd, dy=-60)
    s.wire(ba['S'], (ba['S'][0], bf_y), knee, bd['D'])
    s.wire(br3['S'], (br3['S'][0], bf_y), (rs['S'][0], bf_y), (ba['S'][0], bf_y))
    vertical(s, rs['S'], bf_y)
    stub(s, (ba['S'][0], -420), 'BF', dx=60)
    s.note(2060, -120, 'GF bias from a 1 uA diode\nBA holds BG one Vgs above BF')

    s.note(2400, -880, 'RESET TIMER', 0.4)
    inverter(s, 'CI', 2480, -700, -260, vin_y, vss_y, 'CAL', 'CALN')
    hc = s.mos(PMOS, 'HC', 2700, -700, 1, 0.5)
    hs = s.mos(NMOS, 'HS', 2700, -260, 1, 2)
    tie(s, hc)
    tie(s, hs)
    vertical(s, hc['S'], vin_y)
    vertical(s, hs['S'], vss_y)
    s.label(hc['G'], 'CALN', 'L')
    s.label(hs['G'], 'BF', 'L')
    h = (hc['D'][0], -480)
    s.wire(hc['D'], h, hs['D'])
    ch = s.cap('CH', 2860, -400, 22.4, 22.4)
    s.wire(h, (ch['c0'][0], -480), ch['c0'])
    vertical(s, ch['c1'], vss_y)
    stub(s, (2800, -480), 'H', dy=-40, side='R')
    inverter(s, 'H1', 3040, -700, -260, vin_y, vss_y, 'H', 'HN')
    inverter(s, 'H2', 3240, -700, -260, vin_y, vss_y, 'HN', 'HOLD')
    s.note(2400, -100, 'CH is charged while CAL is high and drained by 0.1 uA after,\n'
                       'so GF stays reset for about 9 us while VOUT comes up.\n'
                       'The start-up swing of FO had clipped GF high and left\n'
                       'the sink at up to 5 uA for tens of us.')
    return s


# COMPENSATION AND FB SELECT

def comp():
    s = sheet('lipreg_comp', [('B', 'VIN'), ('B', 'VSS'), ('B', 'VOUT'), ('B', 'N1'), ('I', 'CAL')])
    vin_y, vss_y = -680, -280
    rail(s, 260, 520, vin_y, 'VIN')
    rail(s, 260, 520, vss_y, 'VSS')
    drive(s, vin_y, vss_y)

    s.note(700, -760, 'MILLER BRANCH', 0.4)
    tgate(s, 'SW', 760, 1040, -480, 'RM', 'N1', 'CALN', 'CAL')
    s.note(700, -360, 'switch at the N1 end\nopen while CAL is high')
    rm = s.res('RM', 1380, -560, 14)
    s.label(rm['B'], 'VSS', 'L')
    stub(s, rm['P'], 'RM', dy=-40, side='R')
    cm = s.cap('CM', 1380, -400, 50, 50, mf=2)
    s.wire(rm['M'], cm['c0'])
    stub(s, (1380, -480), 'RC', dx=-60)
    stub(s, cm['c1'], 'VOUT', dy=40, side='R')
    s.note(1500, -600, 'Rm about 3.5 kOhm\nbelow 1/(beta gm1)')
    s.note(1500, -420, 'Cm 10 pF\nbottom plate on VOUT')
    return s


def calsw():
    s = sheet('lipreg_calsw', [('B', 'VIN'), ('B', 'VSS'), ('I', 'FBDIV'), ('I', 'VREF'),
                               ('O', 'FB'), ('I', 'CAL')])
    vin_y, vss_y = -680, -280
    rail(s, 260, 520, vin_y, 'VIN')
    rail(s, 260, 520, vss_y, 'VSS')
    drive(s, vin_y, vss_y)
    s.note(700, -760, 'FB SELECT', 0.4)
    tgate(s, 'S1', 760, 1040, -480, 'FBDIV', 'FB', 'CALN', 'CAL')
    s.note(700, -360, 'FB from the divider\nwhile CAL is low')
    tgate(s, 'S2', 1340, 1620, -480, 'VREF', 'FB', 'CAL', 'CALN')
    s.note(1280, -360, 'FB from VREF\nwhile CAL is high')
    return s


# PASS DEVICE

def pass_device():
    s = sheet('lipreg_pass', [('B', 'VIN'), ('B', 'VSS'), ('O', 'VOUT'), ('I', 'N2'),
                              ('I', 'CAL'), ('I', 'BIAS_EN')])
    vin_y = -800
    rail(s, 260, 2240, vin_y, 'VIN')
    rail(s, 260, 520, -280, 'VSS')
    drive(s, vin_y, -280, head=-880)
    s.note(700, -880, 'GATE SWITCH', 0.4)
    tgate(s, 'SW', 760, 1040, -480, 'N2', 'G', 'CALN', 'CAL', W=4)
    s.note(700, -360, 'open while CAL is high\nW=4 keeps the switch resistance\nwell below that of G')

    s.note(1280, -880, 'GATE NODE', 0.4)
    y = -700
    pa = s.mos(PMOS, 'PA', 1380, y, 2, 0.15)
    pb = s.mos(PMOS, 'PB', 1640, y, 2, 0.15)
    rd = s.mos(PMOS, 'RD', 1900, y, 3.2, 0.15)
    mp = s.mos(PMOS, 'MP', 2180, y, 80, 0.15, nf=20)
    for m in (pa, pb, rd, mp):
        tie(s, m)
        vertical(s, m['S'], vin_y)
    s.label(pa['G'], 'CALN', 'L')
    s.label(pb['G'], 'BIAS_EN', 'L')
    g = (rd['D'][0], -560)
    knee = diode(s, rd, dy=60)
    s.wire(rd['D'], knee, g)
    s.wire((pa['D'][0], -560), (pb['D'][0], -560), g, (2120, -560), (2120, y), mp['G'])
    vertical(s, pa['D'], -560)
    vertical(s, pb['D'], -560)
    stub(s, (pa['D'][0], -560), 'G', dx=-60)
    stub(s, mp['D'], 'VOUT', dy=100, side='R')
    s.note(1300, -500, 'PA, PB hold G at VIN while CAL\nis high or BIAS_EN is low')
    s.note(1800, -500, 'N = 25 replica of the pass device\nG resistance follows the load\n'
                       'G pole above the inner loop crossover')
    s.note(2240, -640, 'pass device\nL=0.15 for a small gate\nW=80 for 2 mA at ss, 0 C, 1.62 V')
    return s


LEAVES = {'lipreg_bias': bias, 'lipreg_stage1': stage1, 'lipreg_trimdac': trimdac,
          'lipreg_stage2': stage2, 'lipreg_ffwd': ffwd, 'lipreg_comp': comp,
          'lipreg_calsw': calsw, 'lipreg_pass': pass_device}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', default=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    parser.add_argument('--bbox', help='folder for the plot area of every sheet')
    args = parser.parse_args()
    problems = 0
    for name, draw in LEAVES.items():
        s = draw()
        s.write(os.path.join(args.out, name + '.sch'))
        if args.bbox:
            with open(os.path.join(args.bbox, name + '.bbox'), 'w') as f:
                f.write('%d %d %d %d\n' % s.bbox())
        for problem in s.lint():
            print('%s: %s' % (name, problem), file=sys.stderr)
            problems += 1
    return 1 if problems else 0


if __name__ == '__main__':
    sys.exit(main())
