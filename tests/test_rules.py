"""kamsa.rules on small cases drawn here with gdstk: LU.b and the wide-line spacing, passing and failing,
and a missing or garbled GDS, which must fail."""
import gdstk
import pytest

from kamsa import rules


def write(tmp_path, shapes, name='case.gds'):
    lib = gdstk.Library()
    cell = lib.new_cell('case')
    for (layer, dt), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dt))
    path = tmp_path / name
    lib.write_gds(str(path))
    return str(path)


def tie(x, y):
    """A substrate tie: P+ Activ with a contact, outside any NWell."""
    return [(rules.ACTIV, (x, y, x + 0.78, y + 0.78)), (rules.PSD, (x - 0.03, y - 0.03, x + 0.81, y + 0.81)),
            (rules.CONT, (x + 0.14, y + 0.14, x + 0.30, y + 0.30))]


def nplus(x, y, w=2.0, h=1.0):
    return [(rules.ACTIV, (x, y, x + w, y + h))]


# --- LU.b -------------------------------------------------------------------------------------------

def test_lub_near_tie_passes(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(10, 0))
    assert rules.lub(rules.load(path)) == []


def test_lub_far_end_fails(tmp_path):
    # the N+ area starts 15 um from the tie but ends 29 um from it: its far part is out of reach
    path = write(tmp_path, tie(0, 0) + nplus(15.78, 0, w=14.0))
    found = rules.lub(rules.load(path))
    assert len(found) == 1
    x, y, area = found[0]
    assert 20.0 < x < 29.8 and area == pytest.approx((29.78 - 20.78) * 1.0, rel=0.02)


def test_lub_reach_is_20um_not_10_or_40(tmp_path):
    # 19 um away passes; 21 um away fails (a factor of two either way would swap one of them)
    near = write(tmp_path, tie(0, 0) + nplus(0.78 + 19.0, 0, w=0.5, h=0.78), 'near.gds')
    far = write(tmp_path, tie(0, 0) + nplus(0.78 + 21.0, 0, w=0.5, h=0.78), 'far.gds')
    assert rules.lub(rules.load(near)) == []
    assert len(rules.lub(rules.load(far))) == 1


def test_lub_ignores_nwell_and_pplus(tmp_path):
    far = 40.0
    shapes = tie(0, 0)
    shapes += [(rules.ACTIV, (far, 0, far + 2, 1)), (rules.NWELL, (far - 1, -1, far + 3, 2))]   # N+ in a well
    shapes += [(rules.ACTIV, (far, 5, far + 2, 6)), (rules.PSD, (far - 0.2, 4.8, far + 2.2, 6.2))]  # P+
    assert rules.lub(rules.load(write(tmp_path, shapes))) == []


def test_lub_tie_needs_a_contact(tmp_path):
    shapes = [s for s in tie(0, 0) if s[0] != rules.CONT] + nplus(5, 0)
    assert len(rules.lub(rules.load(write(tmp_path, shapes)))) == 1


# --- wide-line spacing ------------------------------------------------------------------------------

M1, M2, TM2 = rules.METAL['Metal1'], rules.METAL['Metal2'], rules.METAL['TopMetal2']


def test_metal2_wide_line_close_neighbour_fails(tmp_path):
    # a 0.5 um line (wide: over 0.39) and a neighbour 0.22 um away over a 3 um run: under 0.24
    path = write(tmp_path, [(M2, (0, 0, 5, 0.5)), (M2, (1, 0.72, 4, 0.92))])
    found = rules.wide_spacing(rules.load(path))
    assert [f[0] for f in found] == ['M2.e']
    assert found[0][3] == pytest.approx(3.0, abs=0.01)


def test_metal2_passes_at_rule_space_short_run_or_narrow_line(tmp_path):
    cases = {
        'space.gds': [(M2, (0, 0, 5, 0.5)), (M2, (1, 0.74, 4, 0.94))],      # 0.24 um apart
        'run.gds': [(M2, (0, 0, 5, 0.5)), (M2, (1, 0.72, 1.9, 0.92))],      # 0.9 um run
        'narrow.gds': [(M2, (0, 0, 5, 0.38)), (M2, (1, 0.60, 4, 0.80))],    # 0.38 um: not wide
    }
    for name, shapes in cases.items():
        assert rules.wide_spacing(rules.load(write(tmp_path, shapes, name))) == [], name


def test_metal1_uses_its_own_width_and_space(tmp_path):
    # Metal1: 0.35 um is wide (over 0.30); 0.21 um is under its 0.22; 0.23 um passes
    bad = write(tmp_path, [(M1, (0, 0, 5, 0.35)), (M1, (1, 0.56, 4, 0.76))], 'bad.gds')
    good = write(tmp_path, [(M1, (0, 0, 5, 0.35)), (M1, (1, 0.58, 4, 0.78))], 'good.gds')
    assert [f[0] for f in rules.wide_spacing(rules.load(bad))] == ['M1.e']
    assert rules.wide_spacing(rules.load(good)) == []


def test_very_wide_lines_need_0p6(tmp_path):
    # 12 um wide, 12 um run, 0.5 um apart: passes the 0.24 rule, fails the 0.6 one; found either way round
    a = (M2, (0, 0, 12, 12))
    b = (M2, (0, 12.5, 12, 13.0))
    for order, name in (([a, b], 'ab.gds'), ([b, a], 'ba.gds')):
        found = rules.wide_spacing(rules.load(write(tmp_path, order, name)))
        assert [f[0] for f in found] == ['M2.f'], name


def test_notch_of_one_shape_is_no_neighbour(tmp_path):
    # one U-shaped piece whose arms are 0.2 um apart: not two lines
    shapes = [(M2, (0, 0, 5, 0.5)), (M2, (0, 0, 0.5, 2)), (M2, (0, 0.7, 5, 1.2))]
    assert rules.wide_spacing(rules.load(write(tmp_path, shapes))) == []


def test_topmetal2(tmp_path):
    bad = write(tmp_path, [(TM2, (0, 0, 60, 6)), (TM2, (0, 10, 60, 12))], 'tm2bad.gds')    # 4 um apart
    good = write(tmp_path, [(TM2, (0, 0, 60, 6)), (TM2, (0, 11.5, 60, 13.5))], 'tm2ok.gds')
    assert [f[0] for f in rules.wide_spacing(rules.load(bad))] == ['TM2.bR']
    assert rules.wide_spacing(rules.load(good)) == []


# --- the command --------------------------------------------------------------------------------------

def test_command_prints_both_figures(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(30, 0) + [(M2, (0, 0, 5, 0.5)), (M2, (1, 0.72, 4, 0.92))])
    assert rules.main(['--gds', path]) == 0
    out = capsys.readouterr().out.splitlines()
    assert 'lub_violations = 1' in out
    assert 'wide_spacing_violations = 1' in out


def test_missing_gds_fails(tmp_path, capsys):
    assert rules.main(['--gds', str(tmp_path / 'none.gds')]) != 0
    assert '_violations' not in capsys.readouterr().out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x06\x00\x02\x02\x58 this is not a stream file')
    assert rules.main(['--gds', str(path)]) != 0
    assert '_violations' not in capsys.readouterr().out


def test_empty_gds_fails(tmp_path):
    lib = gdstk.Library()
    lib.new_cell('empty')
    path = tmp_path / 'empty.gds'
    lib.write_gds(str(path))
    assert rules.main(['--gds', str(path)]) != 0


def test_netlist_must_name_the_gds_cell(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(5, 0))
    good = tmp_path / 'good.spice'
    good.write_text('* cells\n.SUBCKT Case A B\nR1 A B 1k\n.ends\n')
    other = tmp_path / 'other.spice'
    other.write_text('.subckt kamsa_latch A B\nR1 A B 1k\n.ends\n')
    assert rules.main(['--gds', path, '--netlist', str(good)]) == 0
    assert 'lub_violations = 0' in capsys.readouterr().out
    assert rules.main(['--gds', path, '--netlist', str(other)]) != 0
    assert rules.main(['--gds', path, '--netlist', str(tmp_path / 'none.spice')]) != 0
    assert '_violations' not in capsys.readouterr().out
