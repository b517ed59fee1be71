# ============================================================================
# make_patches.py      fault patches from the committed views and code
# ============================================================================
# Run it again whenever the committed layout scripts, netlists or the
# equations change.

import os
import re
import shutil
import subprocess
import tempfile

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
tmp = os.path.join(tempfile.mkdtemp(prefix='patches'), 'tree')
files=['layout/cmult_ota.tcl','layout/cap_multiplier.tcl','netlists/cap_multiplier.spice',
       'lib/adasize/equations.tcl']
def fresh():
    shutil.rmtree(tmp, ignore_errors=True)
    for side in 'ab':
        for f in files:
            os.makedirs(os.path.dirname(f'{tmp}/{side}/{f}'), exist_ok=True)
            shutil.copy(f'{root}/{f}', f'{tmp}/{side}/{f}')
def write(name, header):
    d=subprocess.run(['diff','-ru','a','b'],cwd=tmp,capture_output=True,text=True).stdout
    body=[]
    for l in d.splitlines():
        if l.startswith('diff -ru'): continue
        if l.startswith('--- a/') or l.startswith('+++ b/'): l=l.split('\t')[0]
        body.append(l)
    text = header.strip() + '\nWritten by tests/faults/make_patches.py.\n\n' + '\n'.join(body) + '\n'
    open(f'{root}/tests/faults/{name}.patch', 'w').write(text)
def edit(f, fn):
    p=f'{tmp}/b/{f}'; s=open(p).read(); s2=fn(s); assert s2!=s, f; open(p,'w').write(s2)
def sub1(pat, rep, s, flags=re.M):
    s2,n=re.subn(pat, rep, s, flags=flags); assert n==1, pat; return s2

# C_p plates shorted: node S joins vout
fresh()
def short(s):
    for dev in ('MK5','MK6','MK9','MK11'):
        line=re.search(r'^layout::mos %s .*$'%dev, s, re.M).group(0)
        # net values only; the keys d, g and s stay
        items=re.search(r'\{(.*)\}$', line).group(1).split()
        items=[v if i%2==0 else ('vout' if v=='s' else v) for i,v in enumerate(items)]
        s=s.replace(line, re.sub(r'\{.*\}$', '{'+' '.join(items)+'}', line))
    s=sub1(r'^(layout::channel \{.*?) s( .*)$', r'\1\2', s)
    s=sub1(r'^    vout s s$', '    vout vout vout', s)
    return s
edit('layout/cmult_ota.tcl', short)
write('cp_shorted', '''
Deliberate test bug: the plates of C_p are shorted in the drawn central
block. Node S and vout become one net, so the bottom plate of XCP, the
drain of MK5, the source of MK6, the gate of MK9 and MK11 all sit on vout.
''')

# p+ ring of the input pair deleted
fresh()
edit('layout/cmult_ota.tcl', lambda s: sub1(r'^layout::guard pair\n', '', s))
write('pplus_ring', '''
Deliberate test bug: the p+ guard ring of the input pair M1 and M2 is not
drawn in the central block, so the pair has no substrate tie of its own.
''')

# n-well ring deleted
fresh()
edit('layout/cmult_ota.tcl', lambda s: sub1(r'^layout::guard kcopy\n', '', s))
write('nwell_ring', '''
Deliberate test bug: the n+ guard ring of the n-well that holds MK7 and its
replica is not drawn in the central block, so that well is tied to nothing.
''')

# output cascode removed
fresh()
def net(s):
    for dev in ('MK2','MK4','MK12'):
        s=re.sub(r'^(X%s_\d+ +)f '%dev, lambda m: m.group(1)+'out ', s, flags=re.M)
    return sub1(r'^XMK13_1 .*\n', '', s)
edit('netlists/cap_multiplier.spice', net)
for cell,out in (('cap_multiplier','out'),('cmult_ota','x')):
    def lay(s, out=out):
        for dev in ('MK2','MK4','MK12'):
            s=sub1(r'^(layout::mos %s .*\{)d f '%dev, lambda m: m.group(1)+'d %s '%out, s)
        s=sub1(r'^layout::mos MK13 .*\n','',s)
        s=sub1(r' MK13(?=[ }])', '', s)
        s=s.replace(' dummy dummy}',' dummy}').replace('{dummy dummy ','{dummy ')
        return sub1(r'^(layout::channel \{.*?) f( .*)$', r'\1\2', s)
    edit(f'layout/{cell}.tcl', lay)
write('cascode_removed', '''
Deliberate test bug: the output cascode MK13 of cap_multiplier is removed.
The drains of MK2, MK4 and MK12 go straight to the output, so the output
resistance of the multiplier falls to that of the fold node. The netlist
and both drawn cells carry the change, so the layout still matches.
''')

# negative edge kept at I_1/C_c where the triode model applies
fresh()
def classic(s):
    s=sub1(r'^# The classic model where equation \(7\) holds, and the triode-limited SR_N\^-\n'
           r'# of equation \(24\) where it does not \(Analytical Model for the Slewing\n'
           r'# Behavior, sections 1 and 2\)\. Returns the magnitude and the model used\.\n',
           '# Deliberate test bug: the classic I_1/C_c on every falling edge, also\n'
           '# where equation (7) fails and the triode-limited SR_N^- of equation (24)\n'
           '# applies. Returns the magnitude and the model used.\n', s)
    return sub1(r'^    if \{\[classic_valid \$i1 \$i2 \$cl \$cc\]\} \{\n'
                r'        return (\[dict create sr \[slew_first \$i1 \$cc\] model classic\])\n'
                r'    \}\n', r'    return \1\n', s)
edit('lib/adasize/equations.tcl', classic)
write('slew_model', '''
Deliberate test bug: the negative slew of the reference keeps the classic
I_1/C_c where the validity condition I_2 > (1 + C_L/C_c) I_1 fails and the
triode-limited model of equation (24) applies.
''')
