"""Tests of the ZQ calibration's search logic and decision reading (icdqlink.zq), without ngspice."""
import pytest

from icdqlink import zq
from icdqlink.spice import SpiceError


def comparator(target):
    """A synthetic monotonic comparator: the leg is too weak below `target` (a real number)."""
    calls = []
    def decide(code):
        calls.append(code)
        return code < target
    return decide, calls


@pytest.mark.parametrize("target, code", [(13.4, 13), (13.6, 13), (16.5, 16), (15.5, 15), (1.5, 1), (30.5, 30)])
def test_sar_finds_the_known_code(target, code):
    decide, calls = comparator(target)
    found, saturated = zq.sar(decide)
    assert found == code and not saturated
    assert len(calls) == 5


def test_sar_msb_first_and_direction():
    decide, calls = comparator(20.5)
    zq.sar(decide)
    assert calls == [16, 24, 20, 22, 21]
    # the opposite sense (too weak above the target) ends at the other end: not the same answer
    found, saturated = zq.sar(lambda code: code > 20.5)
    assert found == 0 and saturated


def test_sar_that_never_flips_reports_the_end_code():
    found, saturated = zq.sar(lambda code: True)
    assert (found, saturated) == (31, True)
    found, saturated = zq.sar(lambda code: False)
    assert (found, saturated) == (0, True)


def test_sar_refuses_a_decision_that_is_not_a_yes_or_no():
    with pytest.raises(SpiceError):
        zq.sar(lambda code: None)


def write_wave(path, rows):
    path.write_text("time v(out)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows))


def test_read_decision_high_and_low(tmp_path):
    f = tmp_path / "w.txt"
    write_wave(f, [(0, 0), (0.6e-9, 0.7), (0.7e-9, 0.7), (0.8e-9, 0.69)])
    assert zq.read_decision(f, 0.7) is True
    write_wave(f, [(0, 0.7), (0.6e-9, 0.01), (0.7e-9, 0.0), (0.8e-9, 0.0)])
    assert zq.read_decision(f, 0.7) is False


@pytest.mark.parametrize("rows", [
    [(0, 0), (0.6e-9, 0.35), (1.7e-9, 0.35)],          # mid-rail: unreadable
    [(0, 0), (0.5e-9, 0.7), (0.6e-9, 0.7)],             # waveform ends before the read
])
def test_read_decision_fails_on_an_unreadable_output(tmp_path, rows):
    f = tmp_path / "w.txt"
    write_wave(f, rows)
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)


def test_read_decision_fails_when_two_reads_disagree(tmp_path):
    f = tmp_path / "w.txt"
    write_wave(f, [(0, 0), (0.6e-9, 0.7), (1.2e-9, 0.0), (1.7e-9, 0.0)])
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7, times=(0.65e-9, 1.65e-9))


def test_read_decision_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(SpiceError):
        zq.read_decision(tmp_path / "none.txt", 0.7)
    f = tmp_path / "g.txt"
    f.write_text("time v(out)\n0 0\n1e-9 high\n")
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)
    f.write_text("time v(zq)\n0 0\n2e-9 0.7\n")
    with pytest.raises(SpiceError):
        zq.read_decision(f, 0.7)


def test_calibrate_fails_on_a_missing_netlist(tmp_path):
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(SpiceError):
        zq.calibrate(header, [tmp_path / "missing.spice"], tmp_path / "run")


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "h.sp"
    header.write_text(".param vddq=0.5\n")
    net = tmp_path / "n.spice"
    net.write_text("* empty\n")
    with pytest.raises(SpiceError):
        zq.calibrate(header, [net], tmp_path / "run")


# ---------------------------------------------------------------- the four steps on a synthetic replica

# Known answers of the synthetic replica below: the leg under test is too weak while its code is
# below (pull-down legs C, D) or at most (pull-up legs A, B) its target. A's target follows the C
# code found before it and B's the A code, as the real steps build on the codes found earlier.
TARGET_C, TARGET_D = 12.5, 9.5


def synthetic_targets(codes):
    return {"c": TARGET_C, "a": codes["c"] + 1.5, "d": TARGET_D, "b": codes["a"] - 1.5}


def parse_deck(deck):
    """The static inputs of a decision deck: {pin: 0 or 1} from its `v_PIN s_PIN 0 LEVEL` lines."""
    pins = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("v_") and words[1] == "s_" + words[0][2:] and words[2] == "0":
            pins[words[0][2:]] = 1 if words[3] == "{vdd}" else 0
    return pins


class SyntheticReplica:
    """Stands in for ngspice and the comparator: run() reads the deck's codes, enables and
    reference select; read_decision() answers whether zq is above the selected reference."""
    STEP_OF_SEL = {(0, 0): ("c", ("cal_en",)), (0, 1): ("a", ("cal_en", "pd_c2", "pu_a", "pu_a2")),
                   (1, 0): ("d", ("cal_en", "pd_d")), (1, 1): ("b", ("cal_en", "pu_a", "pu_b"))}

    def __init__(self, targets=synthetic_targets):
        self.targets = targets
        self.pins = None
        self.trials = []

    def run(self, deck, folder, name):
        self.pins = parse_deck(deck)
        return ""

    def read_decision(self, path, vdd, times=zq.T_READ):
        pins = self.pins
        leg, enables = self.STEP_OF_SEL[(pins["vref_sel1"], pins["vref_sel0"])]
        on = tuple(e for e in zq.ENABLES if pins[e])
        assert set(on) == set(enables), f"step of leg {leg}: enables {on}"
        codes = {g: sum(pins[f"zq_{g}{b}"] << b for b in range(zq.BITS)) for g in "abcd"}
        self.trials.append((leg, codes[leg]))
        target = self.targets(codes)[leg]
        if leg in "cd":              # pull-down: a stronger leg pulls zq lower
            return codes[leg] < target
        return codes[leg] > target   # pull-up: a stronger leg lifts zq


def test_calibrate_on_a_synthetic_replica_finds_the_known_codes(tmp_path, monkeypatch):
    replica = SyntheticReplica()
    monkeypatch.setattr(zq, "run", replica.run)
    monkeypatch.setattr(zq, "read_decision", replica.read_decision)
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n")
    net = tmp_path / "n.spice"
    net.write_text("* cells\n")
    codes = zq.calibrate(header, [net], tmp_path / "run")
    # C: largest code below 12.5; A: at most C + 1.5 = 13.5; D: below 9.5; B: at most A - 1.5 = 11.5
    assert codes == {"zq_c": 12, "zq_a": 13, "zq_d": 9, "zq_b": 11, "saturated": []}
    assert [leg for leg, _ in replica.trials] == list("ccccc" "aaaaa" "ddddd" "bbbbb")
    assert [code for leg, code in replica.trials if leg == "c"] == [16, 8, 12, 14, 13]


@pytest.mark.parametrize("leg", list("cadb"))
def test_calibrate_follows_each_steps_polarity(tmp_path, monkeypatch, leg):
    """Each step alone with its target moved: the code found moves with it, in the right sense."""
    moved = {"c": 20.5, "a": 6.5, "d": 3.5, "b": 25.5}[leg]
    replica = SyntheticReplica(lambda codes: dict(synthetic_targets(codes), **{leg: moved}))
    monkeypatch.setattr(zq, "run", replica.run)
    monkeypatch.setattr(zq, "read_decision", replica.read_decision)
    header = tmp_path / "h.sp"
    header.write_text(".param vdd=0.7\n")
    net = tmp_path / "n.spice"
    net.write_text("* cells\n")
    codes = zq.calibrate(header, [net], tmp_path / "run")
    assert codes[f"zq_{leg}"] == int(moved) and codes["saturated"] == []
