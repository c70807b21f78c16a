import math
import tempfile
import unittest
from types import SimpleNamespace

from measure import model, model_fit
from measure.conversion import BenchError, ideal_output

VREFH, VREFL, VCM = 0.9, 0.3, 0.3
LSB = 0.6 / 256
CORNER = SimpleNamespace(vrefh=VREFH, vrefl=VREFL, vcm=VCM, period=125e-9,
                         delays=dict(start=2.5e-9, lead=1e-9, gap=2.2e-9))

TRUE = dict(cf_trim0=0.96, cf_trim15=1.03, gain=1500.0, offset=-40e-6, pedestal=1.2e-3,
            pedestal_slope=-2e-3, reset_pedestal=0.5e-3, settle_phase1=1e-6, settle_phase2=2e-5,
            hold_gain=2500.0, hold_offset=0.3e-3, hold_pedestal=-0.8e-3, hold_pedestal_slope=1.5e-3,
            hold_track_error=-0.01, hold_step_error=0.004)


def convert(code, trim, p, start):
    """The cycle equation written out once more, as the runs of a known circuit. start is the level
    that the tracking cap holds before it tracks."""
    g = 1 + 1 / p["gain"]
    f = p["cf_trim0"] + (p["cf_trim15"] - p["cf_trim0"]) * trim / 15
    x = p["offset"] / g
    charge = 0.0
    ys = [VCM + x]
    for i in range(1, 9):
        target = VREFH if (code >> (i - 1)) & 1 else VREFL
        vbit = target + (VCM + x - target) * p["settle_phase1"]
        injected = p["pedestal"] + p["pedestal_slope"] * x + (p["reset_pedestal"] if i == 1 else 0)
        new = ((f + 1) * p["offset"] - charge - (VREFL - vbit) - injected) / ((f + 1) * g)
        new += (x - new) * p["settle_phase2"]
        charge = f * (p["offset"] - g * new)
        x = new
        ys.append(VCM + x)
    tracked = ys[8] + p["hold_track_error"] * (ys[8] - start) + p["hold_step_error"] * (ys[8] - ys[7])
    out = (tracked + p["hold_offset"] + VCM / p["hold_gain"] + p["hold_pedestal"]
           + p["hold_pedestal_slope"] * (ys[8] - VCM)) / (1 + 1 / p["hold_gain"])
    return dict(trim=trim, code=code, y=ys, out=out, start=start, tracked=tracked)


def sequence(codes, trim, p, levels):
    """Back-to-back conversions, the hold caps tracking in turn from cap b, each from its own last
    level. levels holds the caps' levels before the first."""
    levels = dict(levels)
    runs = []
    for n, code in enumerate(codes):
        cap = "b" if n % 2 == 0 else "a"
        run = convert(code, trim, p, levels[cap])
        levels[cap] = run["tracked"]
        runs.append(run)
    return runs


# cap a holds out at vrefl when a run starts, and cap b starts from an operating point
STARTS = dict(a=VREFL, b=0.75)


class OpampFigures(unittest.TestCase):
    OUTPUTS = [VCM + level for level in model_fit.LEVELS]

    def test_gain_and_offset_known(self):
        inputs = [VCM + 50e-6 - (v - VCM) / 2000.0 for v in self.OUTPUTS]
        gain, offset = model_fit.opamp_figures(inputs, self.OUTPUTS, VCM)
        self.assertAlmostEqual(gain, 2000.0, delta=0.01)
        self.assertAlmostEqual(offset, 50e-6, delta=1e-10)

    def test_rising_transfer_fails(self):
        inputs = [VCM + (v - VCM) / 2000.0 for v in self.OUTPUTS]
        with self.assertRaises(BenchError):
            model_fit.opamp_figures(inputs, self.OUTPUTS, VCM)

    def test_missing_level_fails(self):
        with self.assertRaises(BenchError):
            model_fit.opamp_figures([VCM, VCM - 1e-4], self.OUTPUTS[:2], VCM)

    def test_reads_operating_points(self):
        text = "".join(f"v(sum) = {VCM - 1e-5 * k:.10e}\nv(dac_out) = {VCM + 0.2 * k:.10e}\n"
                       f"v(hsum) = {VCM:.10e}\nv(out) = {VCM + 0.2 * k:.10e}\n" for k in range(4))
        points = model_fit.read_points("Circuit: op-amps\n" + text)
        self.assertEqual(len(points["v(sum)"]), 4)
        self.assertAlmostEqual(points["v(dac_out)"][3], 0.9, places=9)
        self.assertAlmostEqual(points["v(sum)"][2], VCM - 2e-5, places=12)

    def test_missing_or_garbled_point_fails(self):
        text = "v(sum) = 0.3\nv(dac_out) = 0.3\nv(hsum) = 0.3\nv(out) = 0.3\n"
        with self.assertRaises(BenchError):
            model_fit.read_points(text * 3)
        with self.assertRaises(BenchError):
            model_fit.read_points(text * 3 + "v(sum) = 0.3\nv(dac_out) = nan\nv(hsum) = 0.3\nv(out) = 0.3\n")


class Settling(unittest.TestCase):
    def test_phase1_known(self):
        # 10 samples of 1 uA then 0.01 uA at the end: the last 5 ns at that rate over the charge
        currents = [1e-6] * 9 + [1e-8]
        share = model_fit.phase1_share(currents, 2e-9, 5e-9)
        self.assertAlmostEqual(share, 1e-8 * 5e-9 / (9.01e-6 * 2e-9), delta=1e-12)
        self.assertAlmostEqual(model_fit.phase1_share([-c for c in currents], 2e-9, 5e-9), share, delta=1e-12)

    def test_phase2_sign_follows_the_step(self):
        rising = model_fit.phase2_share(0.3, 0.59998, 0.6, 2e-9, 5e-9)
        self.assertAlmostEqual(rising, 0.00002 / 2e-9 * 5e-9 / 0.3, delta=1e-12)
        falling = model_fit.phase2_share(0.9, 0.60002, 0.6, 2e-9, 5e-9)
        self.assertAlmostEqual(falling, rising, delta=1e-12)
        overshoot = model_fit.phase2_share(0.3, 0.60002, 0.6, 2e-9, 5e-9)
        self.assertAlmostEqual(overshoot, -rising, delta=1e-12)

    def test_no_step_or_charge_fails(self):
        with self.assertRaises(BenchError):
            model_fit.phase2_share(0.6, 0.6, 0.6, 2e-9, 5e-9)
        with self.assertRaises(BenchError):
            model_fit.phase1_share([0.0, 0.0, 0.0], 2e-9, 5e-9)
        with self.assertRaises(BenchError):
            model_fit.phase1_share([1e-6], 2e-9, 5e-9)

    def test_shares_need_both_phases(self):
        with self.assertRaises(BenchError):
            model_fit.settle_shares(CORNER, {"p2": [0.3, 0.59998, 0.6]})


class Fit(unittest.TestCase):
    def runs(self, parameters):
        return [run for trim, codes in model_fit.FIT_CODES for run in sequence(codes, trim, parameters, STARTS)]

    def known(self):
        return {k: TRUE[k] for k in ("gain", "offset", "settle_phase1", "settle_phase2", "hold_gain",
                                     "hold_offset")}

    def test_recovers_known_circuit(self):
        found = model_fit.fit(self.runs(TRUE), CORNER, self.known())
        for key in ("cf_trim0", "cf_trim15"):
            self.assertAlmostEqual(found[key], TRUE[key], delta=1e-9)
        for key in ("pedestal", "pedestal_slope", "reset_pedestal", "hold_pedestal", "hold_pedestal_slope",
                    "hold_track_error", "hold_step_error"):
            self.assertAlmostEqual(found[key], TRUE[key], delta=1e-8, msg=key)

    def test_trim_ends_not_swapped(self):
        swapped = dict(TRUE, cf_trim0=TRUE["cf_trim15"], cf_trim15=TRUE["cf_trim0"])
        found = model_fit.fit(self.runs(swapped), CORNER, self.known())
        self.assertGreater(found["cf_trim0"], found["cf_trim15"])

    def test_one_trim_alone_fails(self):
        runs = sequence((0x7F, 0x80, 0xFF), 0, TRUE, STARTS)
        with self.assertRaises(BenchError):
            model_fit.fit(runs, CORNER, self.known())

    def test_missing_figure_fails(self):
        with self.assertRaises(KeyError):
            model_fit.fit(self.runs(TRUE), CORNER, {"gain": 1500.0})
        with self.assertRaises(BenchError):
            model_fit.plusargs({"gain": 1500.0})

    def test_track_error_from_the_caps_own_level(self):
        # The tracking cap steps from 0.9 V down to 0.6 V while dac_out steps up from 0.3 V in cycle 8,
        # so the two terms differ in sign, and either one turned or swapped fails.
        run = dict(trim=0, code=0x80, y=[0.3] * 8 + [0.6], out=0.6, start=0.9)
        figures = dict(hold_gain=1000.0, hold_offset=1e-4)
        rows, rhs = model_fit.hold_rows([run], CORNER, figures)
        self.assertEqual([round(v, 12) for v in rows[0]], [-0.3, 0.3, 1.0, 0.3])
        self.assertAlmostEqual(rhs[0], 0.6 * 1.001 - 0.6 - 1e-4 - 0.3 / 1000.0, delta=1e-12)

    def test_start_from_both_plates(self):
        values = {"y0_%d" % c: 0.3 for c in range(9)}
        values.update(out0=0.6, top0=0.31, bottom0=0.71)
        found = model_fit.records(values, [(0x80, 0)], 4, "", VCM)
        self.assertAlmostEqual(found[0]["start"], 0.7, delta=1e-12)
        del values["top0"]
        with self.assertRaises(KeyError):
            model_fit.records(values, [(0x80, 0)], 4, "", VCM)

    def test_tracking_caps_take_turns(self):
        from measure.conversion import Schedule
        schedule = Schedule(125e-9)
        firsts = [schedule.convert(code) for code in (0x7F, 0x80, 0xFF)]
        self.assertEqual([model_fit.tracking_cap(schedule, first) for first in firsts], ["b", "a", "b"])

    def test_solve_known_and_singular(self):
        self.assertEqual([round(v, 9) for v in model_fit.solve([[2, 0], [0, 4], [1, 1]], [2, 8, 3])], [1, 2])
        with self.assertRaises(BenchError):
            model_fit.solve([[1, 2], [2, 4], [3, 6]], [1, 2, 3])


class Linearity(unittest.TestCase):
    IDEAL = [ideal_output(k, VREFH, VREFL) for k in range(256)]

    def test_ideal_is_zero(self):
        self.assertLess(max(abs(v) for v in model.inl_lsb(self.IDEAL)), 1e-9)
        self.assertLess(max(abs(v) for v in model.dnl_lsb(self.IDEAL)), 1e-9)

    def test_offset_and_gain_leave_no_inl(self):
        outputs = [0.01 + 1.02 * v for v in self.IDEAL]
        self.assertLess(max(abs(v) for v in model.inl_lsb(outputs)), 1e-9)

    def test_one_code_high(self):
        outputs = list(self.IDEAL)
        outputs[0x80] += 0.5 * LSB
        inl = model.inl_lsb(outputs)
        self.assertAlmostEqual(inl[0x80], 0.5, places=6)
        dnl = model.dnl_lsb(outputs)
        self.assertAlmostEqual(dnl[0x7F], 0.5, places=6)
        self.assertAlmostEqual(dnl[0x80], -0.5, places=6)

    def test_wrong_count_or_falling_fails(self):
        with self.assertRaises(BenchError):
            model.inl_lsb(self.IDEAL[:255])
        with self.assertRaises(BenchError):
            model.inl_lsb(list(reversed(self.IDEAL)))
        with self.assertRaises(BenchError):
            model.dnl_lsb(self.IDEAL + [0.9])


class ModelOutput(unittest.TestCase):
    def test_reads_in_order(self):
        text = "junk\nout 127 0.597314023\nout 128 0.599643285\n"
        self.assertEqual(model.read_outputs(text, [0x7F, 0x80]), [0.597314023, 0.599643285])

    def test_missing_or_reordered_fails(self):
        text = "out 127 0.597314023\nout 128 0.599643285\n"
        with self.assertRaises(BenchError):
            model.read_outputs(text, [0x7F, 0x80, 0xFF])
        with self.assertRaises(BenchError):
            model.read_outputs(text, [0x80, 0x7F])

    def test_garbled_fails(self):
        with self.assertRaises(BenchError):
            model.read_outputs("out 127 nan\n", [0x7F])


class ModelSource(unittest.TestCase):
    def test_icarus_model_follows_the_equation(self):
        # The run converts 0x00 after reset before the list, on cap b, and both caps start empty.
        # hold_track_error of -0.01 puts 6 mV between a cap that starts at 0.3 V and one at 0.9 V.
        codes = [0xFF, 0x00, 0x01, 0x7F, 0x80, 0xAA, 0xFF, 0x00]
        with tempfile.TemporaryDirectory() as folder:
            image = model.compile_model(folder)
            outputs = model.run_model(image, TRUE, CORNER, 5, codes, folder, "equation")
        expected = [run["out"] for run in sequence([0x00] + codes, 5, TRUE, dict(a=VCM, b=VCM))[1:]]
        for code, value, known in zip(codes, outputs, expected):
            self.assertAlmostEqual(value, known, delta=1e-8, msg=hex(code))


class Agreement(unittest.TestCase):
    def test_sign_and_scale(self):
        from measure import codes
        transistors = [0.3, 0.6]
        model_outputs = [0.3 + LSB, 0.6 - 0.25 * LSB]
        self.assertEqual([round(a, 9) for a in codes.agreement(model_outputs, transistors, CORNER)], [1.0, -0.25])
        self.assertEqual([round(a, 9) for a in codes.agreement(transistors, model_outputs, CORNER)], [-1.0, 0.25])

    def test_count_mismatch_fails(self):
        from measure import codes
        with self.assertRaises(BenchError):
            codes.agreement([0.3], [0.3, 0.6], CORNER)
