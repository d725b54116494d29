# ----------------------------------------------------------------------------
# test_measure.py    unit tests of the bench post-processing
# ----------------------------------------------------------------------------
import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


ENABLE_NAMES = ["time", "en", "en_ok", "i1", "i2", "flag1", "flag2"]
FINAL = 0.024


def exponential(since, tau):
    return FINAL * (1 - math.exp(-since / tau)) if since >= 0 else 0.0


def ramp(since, delay, rise):
    """Linear ramp from zero that starts after delay and lasts rise."""
    return FINAL * min(1.0, max(0.0, (since - delay) / rise))


def gaussian(time, centre, width):
    return math.exp(-((time - centre) / width) ** 2)


def enable_records(taus=(1e-6, 2e-6), bumps=(0.0, 0.0), soft_bump=0.0, late_spike=0.0,
                   soft_delays=(5e-6, 5e-6), soft_step_delays=(5e-6, 5e-6), flag_pulse=None,
                   step_lag=0.1e-6):
    """The records of the enable, enable_soft and turnoff benches.

    enable: EN high, internal enable at 30 us, to 60 us.
    enable_step: EN and, step_lag later, the internal enable rise at 40 us;
    its time constants are 1.5 times taus; to 70 us.
    enable_soft: EN high, internal enable at 30 us, into a 150 us ramp that
    starts after soft_delays, to 80 us.
    enable_soft_step: as enable_step, into a ramp after soft_step_delays,
    to 90 us.
    turnoff: as enable, with EN falling at 60 us, to 70 us.
    Each channel of enable may carry a 1 us Gaussian bump at 40 us, both
    channels of enable_soft one at 50 us and of enable_step a spike at 45 us.
    flag_pulse names the record whose OPEN1 pulses at 50 us.
    """
    def current(name, time, channel):
        tau = taus[channel]
        if name == "enable":
            value = exponential(time - 30e-6, tau)
            return value + bumps[channel] * gaussian(time, 40e-6, 1e-6)
        if name == "turnoff":
            return exponential(time - 30e-6, tau) if time < 60e-6 else 0.0
        if name == "enable_step":
            value = exponential(time - 40e-6, 1.5 * tau)
            return value + late_spike * gaussian(time, 45e-6, 0.1e-6)
        if name == "enable_soft":
            value = ramp(time - 30e-6, soft_delays[channel], 150e-6)
            return value + soft_bump * gaussian(time, 50e-6, 1e-6)
        return ramp(time - 40e-6, soft_step_delays[channel], 150e-6)

    records = {}
    for name, end in (("enable", 60e-6), ("enable_step", 70e-6), ("enable_soft", 80e-6),
                      ("enable_soft_step", 90e-6), ("turnoff", 70e-6)):
        rows = []
        for index in range(round(end / 10e-9) + 1):
            time = index * 10e-9
            if name in ("enable", "enable_soft", "turnoff"):
                en = 0.0 if name == "turnoff" and time >= 60e-6 else 1.2
                en_ok = 3.3 if 30e-6 <= time and en else 0.0
            else:
                en = 1.2 if time >= 40e-6 else 0.0
                en_ok = 3.3 if time >= 40e-6 + step_lag else 0.0
            flag = 1.2 if flag_pulse == name and 50e-6 <= time < 51e-6 else 0.0
            rows.append([time, en, en_ok, current(name, time, 0), current(name, time, 1),
                         flag, 0.0])
        records[name] = rows
    return records


BENCH_RECORDS = {"enable": ("enable", "enable_step"),
                 "enable_soft": ("enable_soft", "enable_soft_step"),
                 "turnoff": ("turnoff",)}
CLEAN_LOG = "model_circuit_clean.log"


def write_enable(folder, records, finals=(FINAL, FINAL), log=CLEAN_LOG):
    """Every record, the SOFT high final currents and a run.log of a
    clean solve; finals or log None leave that file out."""
    for name, rows in records.items():
        write_table(os.path.join(folder, f"{name}.txt"), ENABLE_NAMES, rows)
    if finals is not None:
        with open(os.path.join(folder, "soft_final.txt"), "w") as handle:
            handle.write(" ".join(f"{value:.9e}" for value in finals) + "\n")
    if log is not None:
        shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))


def enable_figures(records, bench="enable", **files):
    with tempfile.TemporaryDirectory() as folder:
        write_enable(folder, records, **files)
        output = _capture(getattr(measure, bench), folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


def enable_fails(records, bench="enable", **files):
    with tempfile.TemporaryDirectory() as folder:
        write_enable(folder, records, **files)
        return measure.main(["measure.py", bench, folder]) == 1


class LoopGain(unittest.TestCase):

    def test_known_loop(self):
        # transconductor 10 mS, 10 kOhm output, 1 kOhm load: T = 10 mS x 909.1 Ohm
        gain = measure.loop_gain([-110.0], [1.0], [0.9099099099])
        self.assertAlmostEqual(gain[0].real, 9.0909, places=3)

    def test_swapped_return_sign_changes_answer(self):
        gain = measure.loop_gain([110.0], [1.0], [0.9099099099])
        self.assertGreater(abs(gain[0].real - 9.0909), 1)

    def test_phase_margin_integrator_with_pole(self):
        # T = wu / (j w) / (1 + j w / wu): |T| = 1 at 0.786 wu, margin 51.83 deg
        unity = 1e6
        frequency = [10 ** (exponent / 200) for exponent in range(0, 1601)]
        gain = [unity / (1j * f) / (1 + 1j * f / unity) for f in frequency]
        ugf, margin = measure.phase_margin(frequency, gain)
        self.assertAlmostEqual(ugf / unity, math.sqrt((math.sqrt(5) - 1) / 2), places=3)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(0.78615)), places=1)

    def test_phase_margin_lagging_past_180(self):
        # three poles at 100 kHz with a gain of 20: margin is negative
        frequency = [10 ** (exponent / 100) for exponent in range(0, 801)]
        gain = [20 / (1 + 1j * f / 1e5) ** 3 for f in frequency]
        _, margin = measure.phase_margin(frequency, gain)
        self.assertLess(margin, 0)

    def test_gain_below_one_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin([1.0, 10.0], [0.5 + 0j, 0.1 + 0j])


def write_stb_case(folder, case, unity):
    """Tian probe records of T = unity / (j f) / (1 + j f / unity).

    Equal voltage and current return ratios Tv = Ti = 2 T + 1 combine to T.
    """
    voltage_rows, current_rows = [], []
    for exponent in range(0, 801):
        frequency = 10 ** (exponent / 100)
        gain = unity / (1j * frequency) / (1 + 1j * frequency / unity)
        ratio = 2 * gain + 1
        v_a, v_b = -ratio, 1 + 0j
        current = ratio / (1 + ratio)
        voltage_rows.append([frequency, v_a.real, v_a.imag, v_b.real, v_b.imag])
        current_rows.append([frequency, current.real, current.imag])
    write_table(os.path.join(folder, f"stb_{case}_voltage.txt"),
                ["frequency", "v(gate)", "v(gate)", "v(b)", "v(b)"], voltage_rows)
    write_table(os.path.join(folder, f"stb_{case}_current.txt"),
                ["frequency", "i(vprobe)", "i(vprobe)"], current_rows)


class StabilityBench(unittest.TestCase):

    def test_two_cases_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "3.6", 2e5)
            output = _capture(measure.stb, folder)
        ugf = [float(line.split(" = ")[1]) for line in output.splitlines()
               if line.startswith("ugf_mhz")]
        margins = [float(line.split(" = ")[1]) for line in output.splitlines()
                   if line.startswith("pm_deg")]
        self.assertEqual(len(margins), 2)
        self.assertAlmostEqual(ugf[0], 0.0786, places=3)
        self.assertAlmostEqual(ugf[1], 0.1572, places=3)
        for margin in margins:
            self.assertAlmostEqual(margin, 51.83, places=1)
        self.assertNotIn("open_", output)

    def test_missing_pin_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "open", 2e5)
            self.assertEqual(measure.main(["measure.py", "stb", folder]), 1)

    def test_open_case(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "open", 4e5)
            output = _capture(measure.stb_open, folder)
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertEqual(sorted(figures), ["open_pm_deg", "open_ugf_mhz"])
        self.assertAlmostEqual(float(figures["open_ugf_mhz"]), 0.3145, places=3)
        self.assertAlmostEqual(float(figures["open_pm_deg"]), 51.83, places=1)

    def test_missing_open_case_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "3.6", 2e5)
            self.assertEqual(measure.main(["measure.py", "stb_open", folder]), 1)

    def test_equal_cases_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_stb_case(folder, "0.7", 1e5)
            write_stb_case(folder, "3.6", 1e5)
            self.assertEqual(measure.main(["measure.py", "stb", folder]), 1)


class Settling(unittest.TestCase):

    def test_exponential_two_percent(self):
        time = [step * 1e-9 for step in range(20001)]
        value = [1 - math.exp(-moment / 1e-6) for moment in time]
        settle = measure.settle_time(time, value, 0.0, 1.0, 0.02)
        self.assertAlmostEqual(settle * 1e6, math.log(50), places=2)

    def test_never_settles_fails(self):
        time = [step * 1e-9 for step in range(1000)]
        value = [math.sin(moment * 1e7) for moment in time]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 0.0, 1.0, 0.02)

    def test_edges(self):
        steps = measure.edges([0, 1, 2, 3], [0, 1, 1, 0], 0.5)
        self.assertEqual(steps, [(0.5, 1), (2.5, -1)])

    def test_enable_worst_channel_both_orders(self):
        for taus in ((1e-6, 2e-6), (2e-6, 1e-6)):
            figures = enable_figures(enable_records(taus))
            self.assertAlmostEqual(figures["start_us"], 30 + 2 * math.log(20), places=2)
            self.assertAlmostEqual(figures["settle_us"], 3 * math.log(50), places=1)
            self.assertAlmostEqual(figures["powerup_settle_us"], 2 * math.log(50), places=2)

    def test_enable_peak_both_orders(self):
        for bumps in ((0.015, 0.005), (0.005, 0.015)):
            figures = enable_figures(enable_records(taus=(1e-6, 1e-6), bumps=bumps))
            self.assertAlmostEqual(figures["peak_ma"], 39.0, places=2)
            self.assertAlmostEqual(figures["peak_pct"], 62.5, places=1)

    def test_soft_peak_reads_soft_powerup(self):
        # the ramp stands at 15/150 of final at 50 us
        figures = enable_figures(enable_records(soft_bump=0.030), "enable_soft")
        self.assertAlmostEqual(figures["peak_ma"], 30.0 + 2.4, places=2)
        self.assertAlmostEqual(figures["peak_pct"], 100 * (1.25 + 0.1 - 1), places=1)

    def test_soft_peak_against_operating_point(self):
        # the same bump over half the final current
        figures = enable_figures(enable_records(soft_bump=0.030), "enable_soft",
                                 finals=(FINAL / 2, FINAL / 2))
        self.assertAlmostEqual(figures["peak_pct"], 100 * (32.4 / 12 - 1), places=1)

    def test_enable_peak_ignores_enable_step(self):
        # a spike after the EN step is not part of power-up, but it is over
        # final
        figures = enable_figures(enable_records(taus=(1e-6, 1e-6), late_spike=0.012))
        self.assertAlmostEqual(figures["peak_ma"], 24.0, places=2)
        self.assertAlmostEqual(figures["peak_pct"], 100 * (0.5 - math.exp(-5 / 1.5)), places=1)

    def test_enable_peak_over_record_end(self):
        # the power-up record is read against its own last value
        records = enable_records(taus=(1e-6, 1e-6))
        self.assertAlmostEqual(enable_figures(records)["peak_pct"], 0.0, places=2)
        for row in records["enable"]:
            if 45e-6 <= row[0] < 45.5e-6:
                row[3] = 0.036
        self.assertAlmostEqual(enable_figures(records)["peak_pct"], 50.0, places=1)

    def test_enable_with_en_fall_fails(self):
        records = enable_records()
        records["enable"] = records["turnoff"]
        self.assertTrue(enable_fails(records))

    def test_turnoff_spike_known_answer(self):
        records = enable_records(taus=(1e-6, 1e-6))
        self.assertAlmostEqual(enable_figures(records, "turnoff")["turnoff_pct"], 0.0, places=3)
        for row in records["turnoff"]:
            if 60.5e-6 <= row[0] < 61e-6:
                row[3] = 0.048
        self.assertAlmostEqual(enable_figures(records, "turnoff")["turnoff_pct"], 100.0,
                               places=1)

    def test_turnoff_spike_worst_channel_both_orders(self):
        for channel, other in ((3, 4), (4, 3)):
            records = enable_records(taus=(1e-6, 1e-6))
            for row in records["turnoff"]:
                if 60.5e-6 <= row[0] < 61e-6:
                    row[channel] = 0.030
                    row[other] = 0.0264
            self.assertAlmostEqual(enable_figures(records, "turnoff")["turnoff_pct"], 25.0,
                                   places=1)

    def test_turnoff_without_current_fails(self):
        records = enable_records()
        records["turnoff"] = [row[:3] + [0.0, 0.0] + row[5:] for row in records["turnoff"]]
        self.assertTrue(enable_fails(records, "turnoff"))

    def test_turnoff_without_fall_fails(self):
        records = enable_records()
        records["turnoff"] = records["enable"]
        self.assertTrue(enable_fails(records, "turnoff"))

    def test_soft_delay_both_records_both_orders(self):
        # 10% of a 150 us ramp is 15 us after its start
        for soft, soft_step in (((5e-6, 20e-6), (2e-6, 3e-6)), ((20e-6, 5e-6), (2e-6, 3e-6)),
                                ((2e-6, 3e-6), (5e-6, 20e-6)), ((2e-6, 3e-6), (20e-6, 5e-6))):
            figures = enable_figures(enable_records(soft_delays=soft, soft_step_delays=soft_step),
                                     "enable_soft")
            self.assertAlmostEqual(figures["delay_us"], 35.0, places=1)

    def test_soft_delay_scales_with_final(self):
        # 10% of final lies 15 us into the 150 us ramp, 30 us with twice the
        # final current
        records = enable_records(soft_delays=(5e-6, 2e-6), soft_step_delays=(2e-6, 3e-6))
        self.assertAlmostEqual(enable_figures(records, "enable_soft")["delay_us"], 20.0,
                               places=1)
        figures = enable_figures(records, "enable_soft", finals=(2 * FINAL, 2 * FINAL))
        self.assertAlmostEqual(figures["delay_us"], 35.0, places=1)

    def test_soft_ramp_that_never_starts_fails(self):
        self.assertTrue(enable_fails(enable_records(soft_step_delays=(5e-6, 60e-6)),
                                     "enable_soft"))
        self.assertTrue(enable_fails(enable_records(soft_delays=(60e-6, 5e-6)), "enable_soft"))

    def test_soft_final_missing_or_garbled_fails(self):
        self.assertTrue(enable_fails(enable_records(), "enable_soft", finals=None))
        self.assertTrue(enable_fails(enable_records(), "enable_soft", finals=(FINAL,)))
        self.assertTrue(enable_fails(enable_records(), "enable_soft", finals=(FINAL, 0.0)))

    def test_soft_transient_fallback_fails(self):
        self.assertTrue(enable_fails(enable_records(), "enable_soft",
                                     log="model_circuit_fallback.log"))
        self.assertTrue(enable_fails(enable_records(), "enable_soft", log=None))

    def test_step_before_detector_fails(self):
        for bench in ("enable", "enable_soft"):
            self.assertTrue(enable_fails(enable_records(step_lag=3e-6), bench))
            self.assertTrue(enable_fails(enable_records(step_lag=-1e-6), bench))

    def test_false_flags_counted(self):
        for bench, names in BENCH_RECORDS.items():
            self.assertEqual(enable_figures(enable_records(), bench)["false_flags"], 0)
            for name in names:
                figures = enable_figures(enable_records(flag_pulse=name), bench)
                self.assertEqual(figures["false_flags"], 1)

    def test_garbled_record_fails(self):
        for bench, names in BENCH_RECORDS.items():
            for name in names:
                with tempfile.TemporaryDirectory() as folder:
                    write_enable(folder, enable_records())
                    shutil.copy(os.path.join(CASES, "garbled_enable.txt"),
                                os.path.join(folder, f"{name}.txt"))
                    self.assertEqual(measure.main(["measure.py", bench, folder]), 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in list(BENCH_RECORDS) + ["stb"]:
                self.assertEqual(measure.main(["measure.py", bench, folder]), 1)
        for bench, names in BENCH_RECORDS.items():
            for name in names:
                records = enable_records()
                del records[name]
                self.assertTrue(enable_fails(records, bench))

    def test_missing_vector_fails(self):
        for bench, names in BENCH_RECORDS.items():
            name = names[-1]
            records = enable_records()
            with tempfile.TemporaryDirectory() as folder:
                write_enable(folder, records)
                names_left = [column for column in ENABLE_NAMES if column != "en_ok"]
                write_table(os.path.join(folder, f"{name}.txt"), names_left,
                            [row[:2] + row[3:] for row in records[name]])
                self.assertEqual(measure.main(["measure.py", bench, folder]), 1)


def ramp_record(delays=(10e-6, 10e-6), dips=(0.0, 0.0), overshoot=(0.0, 0.0), kick=0.0):
    """EN rises at 5 us; each channel ramps linearly over 100 us after its
    delay, may lose a dip (a share of final) for 2 us at 40 us into the
    ramp, and may overshoot by a share of final at its end. kick adds a
    0.2 us spike (a share of final) at the EN edge."""
    rows = []
    for step in range(0, 25001):
        time = step * 10e-9
        en = 1.2 if time >= 5e-6 else 0.0
        current = []
        for channel in range(2):
            since = time - 5e-6 - delays[channel]
            value = ramp(since, 0.0, 100e-6)
            if 5e-6 <= time < 5.2e-6:
                value += kick * FINAL
            if 40e-6 <= since < 42e-6:
                value -= dips[channel] * FINAL
            value += overshoot[channel] * FINAL * math.exp(-((since - 105e-6) / 2e-6) ** 2)
            current.append(value)
        rows.append([time, en] + current)
    return rows


def ramp_figures(rows, finals="0.024 0.024"):
    with tempfile.TemporaryDirectory() as folder:
        write_table(os.path.join(folder, "ramp.txt"), ["time", "en", "i1", "i2"], rows)
        with open(os.path.join(folder, "ramp_final.txt"), "w") as handle:
            handle.write(finals + "\n")
        output = _capture(measure.ramp, folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines())}


class Ramp(unittest.TestCase):

    def test_known_ramp(self):
        # 10% of a 100 us ramp is 10 us in, 90% is 90 us in
        figures = ramp_figures(ramp_record())
        self.assertAlmostEqual(figures["rise_us"], 80.0, places=1)
        self.assertAlmostEqual(figures["delay_us"], 20.0, places=1)
        self.assertAlmostEqual(figures["dip_pct"], 0.0, places=3)
        self.assertAlmostEqual(figures["peak_pct"], 0.0, places=3)

    def test_worst_channel_both_orders(self):
        for delays, dips, overshoot in (((10e-6, 30e-6), (0.01, 0.003), (0.02, 0.005)),
                                        ((30e-6, 10e-6), (0.003, 0.01), (0.005, 0.02))):
            figures = ramp_figures(ramp_record(delays, dips, overshoot))
            self.assertAlmostEqual(figures["delay_us"], 40.0, places=1)
            self.assertAlmostEqual(figures["dip_pct"], 1.0, places=1)
            self.assertAlmostEqual(figures["peak_pct"], 2.0, places=1)

    def test_edge_kick_is_not_a_dip(self):
        figures = ramp_figures(ramp_record(kick=0.012))
        self.assertAlmostEqual(figures["dip_pct"], 0.0, places=3)
        figures = ramp_figures(ramp_record(dips=(0.004, 0.0), kick=0.012))
        self.assertAlmostEqual(figures["dip_pct"], 0.4, places=1)

    def test_final_against_a_larger_final(self):
        # a final twice as large is never reached past 10%
        with tempfile.TemporaryDirectory() as folder:
            write_table(os.path.join(folder, "ramp.txt"), ["time", "en", "i1", "i2"],
                        ramp_record())
            with open(os.path.join(folder, "ramp_final.txt"), "w") as handle:
                handle.write("0.048 0.024\n")
            self.assertEqual(measure.main(["measure.py", "ramp", folder]), 1)

    def test_garbled_finals_fail(self):
        for finals in ("0.024", "0.024 x", "-0.024 0.024", ""):
            with tempfile.TemporaryDirectory() as folder:
                write_table(os.path.join(folder, "ramp.txt"), ["time", "en", "i1", "i2"],
                            ramp_record())
                with open(os.path.join(folder, "ramp_final.txt"), "w") as handle:
                    handle.write(finals + "\n")
                self.assertEqual(measure.main(["measure.py", "ramp", folder]), 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["measure.py", "ramp", folder]), 1)


def _capture(function, *arguments):
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function(*arguments)
    return buffer.getvalue()


if __name__ == "__main__":
    unittest.main()
