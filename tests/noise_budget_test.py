#!/usr/bin/env python3
# Noise budget tests

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise_budget as budget  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "model", "noise_budget.py")


def case(name):
    return os.path.join(CASES, name)


def quiet(values, **changes):
    # Every source off but those named
    result = dict(values, vn_v=0.0, kdco_hz=0.0, reference_s=0.0, divider_s=0.0, gate_s=0.0,
                  capacitance_f=1.0, bias_relative_density=[1e3, 0.0, 1e9, 0.0])
    result.update(changes)
    return result


class Spectra(unittest.TestCase):
    def setUp(self):
        self.values = budget.read_input(case("noise_budget_tt.txt"))

    def test_white_fm_closed_form(self):
        # Without a loop, sigma^2 a period integrates to sigma^2 f0 / (2 pi^2) (1/f1 - 1/f2)
        sigma = 0.5e-12
        values = quiet(self.values, g=1e-12, vn_v=sigma * 1.56e9 / math.sqrt(6.0))
        f = budget.frequency_grid(20000)
        variance = budget.integrate(f, budget.output_spectra(values, f)["comparator"])
        expected = sigma ** 2 * 3.0e9 / (2.0 * math.pi ** 2) * (1 / 10e3 - 1 / 125e6)
        self.assertAlmostEqual(variance / expected, 1.0, delta=0.01)

    def test_phase_noise_of_white_fm(self):
        # L(f) = f0^3 sigma^2 / f^2: 1 ps a period at 3 GHz reads -75.7 dBc/Hz at 1 MHz
        spectrum = budget.white_fm(1e-12, 3e9, np.array([1e6]))
        self.assertAlmostEqual(budget.phase_noise_dbc(spectrum, 3e9)[0], 10 * math.log10(2.7e-8), places=3)

    def test_current_noise_matches_period_jitter(self):
        # White df/f of d gives the same spectrum as sigma^2 = d^2 / (2 f0) a period
        density = 8e-8
        values = quiet(self.values, bias_relative_density=[1e3, density, 1e9, density])
        f = np.array([1e5, 1e7])
        sigma = density / math.sqrt(2.0 * values["f0_hz"])
        ratio = budget.bias_spectrum(values, f) / budget.white_fm(sigma, values["f0_hz"], f)
        self.assertTrue(np.allclose(ratio, 1.0, rtol=1e-9))

    def test_reset_noise(self):
        # Two resets of kT/C a period: 100 fF at 300 K read at 1 V/ns
        values = dict(self.values, temp_c=300 - 273.15, capacitance_f=100e-15, slope_v_s=1e9)
        expected = math.sqrt(2 * 1.380649e-23 * 300 / 100e-15) / 1e9
        self.assertAlmostEqual(budget.reset_sigma(values) / expected, 1.0, places=9)

    def test_transfers_in_the_right_places(self):
        # The DCO is high-passed and the reference low-passed, and both add to one
        # at low frequency where the loop gain is large
        f = np.array([10e3])
        self.assertLess(budget.error_transfer(self.values, f)[0], 1e-3)
        self.assertAlmostEqual(budget.reference_transfer(self.values, f)[0], 1.0, delta=1e-3)
        f = np.array([120e6])
        self.assertGreater(budget.error_transfer(self.values, f)[0], 0.5)
        self.assertLess(budget.reference_transfer(self.values, f)[0], 0.5)


class Loop(unittest.TestCase):
    def setUp(self):
        self.values = budget.read_input(case("noise_budget_tt.txt"))

    def test_sampled_loop_closed_form(self):
        # Ki = 0 and G Kp = 0.5: x[n+1] = x[n] - 0.5 x[n-1] + w[n], an AR(2) of
        # variance (1 - a2) / ((1 + a2) ((1 - a2)^2 - a1^2)) = 2.4 sigma_w^2
        values = dict(self.values, g=1.0, kp=0.5, ki=0.0)
        sigma = 1e-12
        increments = np.random.default_rng(7).standard_normal(1 << 17) * sigma
        leads, errors = budget.simulate(values, increments, False)
        variance = budget.integrate(*budget.periodogram(leads, values["fref_hz"]), band=(0.0, 125e6))
        self.assertAlmostEqual(variance / (2.4 * sigma ** 2), 1.0, delta=0.05)
        self.assertEqual(np.count_nonzero(errors), 0)

    def test_simulated_loop_meets_the_spectra(self):
        # The linear simulation of the DCO's noise agrees with the spectra through the loop
        values = dict(self.values, cycles=1 << 16)
        figures, f, spectra = budget.budget(values)
        self.assertAlmostEqual(figures["rj_dco_sim_ps"] / figures["rj_dco_ps"], 1.0, delta=0.1)

    def test_dead_zone_grows_with_tau(self):
        # With a quiet DCO the TDC term follows its step
        values = quiet(self.values, vn_v=0.1e-3, cycles=1 << 15)
        small = budget.tdc_term(values)
        wide = dict(values, tau_s=2 * values["tau_s"], thresholds_s=[2 * t for t in values["thresholds_s"]])
        large = budget.tdc_term(wide)
        tdc = [math.sqrt(budget.integrate(*term[0])) for term in (small, large)]
        self.assertGreater(tdc[1], 1.5 * tdc[0])

    def test_fixed_seed(self):
        values = dict(self.values, cycles=1 << 14)
        first = budget.budget(values)[0]
        second = budget.budget(values)[0]
        self.assertEqual(first["rj_tdc_ps"], second["rj_tdc_ps"])


class WholeLoop(unittest.TestCase):
    def setUp(self):
        # Codes a hundred times finer than tau keep the TDC linear, and a tenth
        # of g with ten times the filter gains keeps the rounding small
        values = budget.read_input(case("noise_budget_tt.txt"))
        self.values = dict(values, tau_s=values["tau_s"] * 1e-2,
                           thresholds_s=[t * 1e-2 for t in values["thresholds_s"]], cycles=1 << 16,
                           g=values["g"] / 10, kp=values["kp"] * 10, ki=values["ki"] * 10, fine_target=0.0)

    def whole_and_term(self, name, **changes):
        figures = budget.budget(quiet(self.values, **changes))[0]
        return figures["rj_loop_sim_ps"], figures[f"rj_{name}_ps"]

    def test_reference_edges(self):
        whole, term = self.whole_and_term("reference", reference_s=0.05e-12)
        self.assertAlmostEqual(whole / term, 1.0, delta=0.05)

    def test_divider_edges(self):
        whole, term = self.whole_and_term("divider", divider_s=0.05e-12)
        self.assertAlmostEqual(whole / term, 1.0, delta=0.05)

    def test_gate_edges(self):
        whole, term = self.whole_and_term("gate", gate_s=0.05e-12)
        self.assertAlmostEqual(whole / term, 1.0, delta=0.05)

    def test_fine_code_between_codes(self):
        # With no noise the loop rests on a whole code, and dithers between two otherwise
        values = quiet(self.values, g=0.2, kp=0.7, ki=0.0075)
        on_code = budget.budget(values)[0]["rj_loop_sim_ps"]
        between = budget.budget(dict(values, fine_target=0.37))[0]["rj_loop_sim_ps"]
        print(f"fine code dither: {on_code:.2e} ps on a code, {between:.2e} ps between codes", flush=True)
        self.assertGreater(between, 1e-3)
        self.assertGreater(between, 100 * on_code)

    def test_dead_zone_lifts_the_figure(self):
        # A TDC of the real tau makes the whole loop exceed the sum
        values = budget.read_input(case("noise_budget_tt.txt"))
        values = quiet(dict(values, cycles=1 << 15), vn_v=0.1e-3)
        figures = budget.budget(values)[0]
        self.assertGreater(figures["rj_loop_sim_ps"], figures["rj_sum_ps"])
        self.assertEqual(figures["rj_ps"], figures["rj_loop_sim_ps"])


class Larger(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(budget.larger(6.6, 8.1), 8.1)
        self.assertEqual(budget.larger(8.1, 6.6), 8.1)

    def test_not_a_number(self):
        with self.assertRaises(ValueError):
            budget.larger(float("nan"), 6.6)
        with self.assertRaises(ValueError):
            budget.larger(6.6, -1.0)

    def test_budget_takes_the_larger(self):
        values = dict(budget.read_input(case("noise_budget_tt.txt")), cycles=1 << 14)
        figures = budget.budget(values)[0]
        self.assertEqual(figures["rj_ps"], max(figures["rj_sum_ps"], figures["rj_loop_sim_ps"]))
        self.assertEqual(figures["rj_seed"], values["seed"])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        low, high = case("noise_budget_result_low.txt"), case("noise_budget_result_high.txt")
        self.assertEqual(budget.worst([low, high]), high)
        self.assertEqual(budget.worst([high, low]), high)

    def test_no_total(self):
        with self.assertRaises(ValueError):
            budget.worst([case("noise_budget_tt.txt")])

    def test_nothing(self):
        with self.assertRaises(ValueError):
            budget.worst([])


class Inputs(unittest.TestCase):
    def test_garbled(self):
        with self.assertRaisesRegex(ValueError, "vn_v"):
            budget.read_input(case("noise_budget_garbled.txt"))

    def test_missing(self):
        with self.assertRaisesRegex(ValueError, "slope_v_s"):
            budget.read_input(case("noise_budget_missing.txt"))

    def test_old_current_density(self):
        with self.assertRaisesRegex(ValueError, "unknown key 'bias_density'"):
            budget.read_input(case("noise_budget_current_density.txt"))

    def test_bias_short_of_band(self):
        with self.assertRaisesRegex(ValueError, "bias_relative_density"):
            budget.read_input(case("noise_budget_short_bias.txt"))

    def test_absent_file(self):
        with self.assertRaises(OSError):
            budget.read_input(case("noise_budget_nofile.txt"))

    def test_command(self):
        with tempfile.TemporaryDirectory() as folder:
            curves = os.path.join(folder, "curves.txt")
            run = subprocess.run([sys.executable, SCRIPT, case("noise_budget_tt.txt"), curves],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertRegex(run.stdout, r"(?m)^rj_ps = \d+\.\d+$")
            with open(curves) as handle:
                rows = [line for line in handle if not line.startswith("#")]
            self.assertGreater(len(rows), 100)
            run = subprocess.run([sys.executable, SCRIPT, case("noise_budget_garbled.txt"), curves],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertIn("noise_budget:", run.stderr)


if __name__ == "__main__":
    print("noise_budget_test: running", flush=True)
    unittest.main(verbosity=2)
