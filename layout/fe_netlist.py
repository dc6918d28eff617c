#!/usr/bin/env python3
"""The LVS schematic of the drawn first stage: spice/baciq_fe.spice with its children (spice/baciq_stage.spice and
the xschem leaves baciq_ota1, baciq_trim, baciq_tg as netlisted in build/xschem), without the estimated wire loads
(the Cw* capacitors, and the cws parameter that sizes them), since the drawn cell replaces them.

    python3 layout/fe_netlist.py build/fe/baciq_fe.spice

The stage's size parameters are written out as numbers: every instance of baciq_stage must pass the subcircuit's
own defaults (the layout draws those sizes), or the script stops.
"""
import re
import sys

LEAVES = ['build/xschem/baciq_ota1.spice', 'build/xschem/baciq_trim.spice', 'build/xschem/baciq_tg.spice']


def lines_of(path):
    """Logical lines: continuation lines joined."""
    out = []
    for raw in open(path):
        line = raw.rstrip('\n')
        if line.startswith('+') and out:
            out[-1] += ' ' + line[1:].strip()
        else:
            out.append(line)
    return out


def params(words):
    return dict(w.split('=', 1) for w in words if '=' in w)


def main(out):
    fe = lines_of('spice/baciq_fe.spice')
    st = lines_of('spice/baciq_stage.spice')
    head = [l for l in st if l.lower().startswith('.subckt baciq_stage')]
    if len(head) != 1:
        sys.exit('fe_netlist: no single .subckt baciq_stage line')
    defaults = params(head[0].split())
    body = []
    for l in fe:
        w = l.split()
        if w and w[0][0].upper() == 'C' and w[0].upper().startswith('CW'):
            continue
        if w and w[-1] == 'baciq_stage' or (w and 'baciq_stage' in w and w[0][0].upper() == 'X'):
            p = params(w)
            bad = {k: v for k, v in p.items() if k != 'cws' and defaults.get(k) != v}
            if bad:
                sys.exit('fe_netlist: baciq_stage instance %s passes %s, not the drawn defaults' % (w[0], bad))
            l = ' '.join(x for x in w if '=' not in x)
        body.append(l)
    stage = []
    for l in st:
        w = l.split()
        if w and w[0].upper().startswith('CW'):
            continue
        if w and w[0].lower() == '.subckt':
            l = ' '.join(x for x in w if '=' not in x)
        else:
            def ev(m):
                expr = m.group(1)
                for k, v in defaults.items():
                    expr = re.sub(r'\b%s\b' % k, '(%s)' % v, expr)
                expr = expr.replace('1u', '1e-6')
                return '%.6g' % eval(expr, {'__builtins__': {}})
            l = re.sub(r'\{([^}]*)\}', ev, l)
        stage.append(l)
    text = ['* baciq_fe for LVS, written by layout/fe_netlist.py from spice/baciq_fe.spice, spice/baciq_stage.spice',
            '* and the xschem leaves; the estimated wire loads (Cw*, cws) are left out: the drawn cell replaces them.']
    text += body + [''] + stage + ['']
    for leaf in LEAVES:
        text += lines_of(leaf) + ['']
    bad = [l for l in text if '{' in l or re.search(r'\bcws\b', l) and not l.startswith('*')]
    if bad:
        sys.exit('fe_netlist: unresolved line: %s' % bad[0])
    with open(out, 'w') as f:
        f.write('\n'.join(text) + '\n')


if __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else 'build/fe/baciq_fe.spice')
