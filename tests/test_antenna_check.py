import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "antenna_check.py"
CASES = ROOT / "tests" / "cases" / "antenna"
PROBE_LEF = (CASES / "av_probe.lef").read_text()


def set_area(text, pin, key, area):
    """The LEF text with one pin's antenna area replaced."""
    pattern = re.compile(rf"(PIN {pin}\n(?:.*\n)*?\s*{key} )\S+")
    changed, count = pattern.subn(rf"\g<1>{area}", text, count=1)
    assert count == 1, (pin, key)
    return changed


def with_bad_byte(text, path, line):
    """text written to path with a byte that is not UTF-8 at the start of the given line"""
    lines = text.encode().split(b"\n")
    lines[line - 1] = b"\xff" + lines[line - 1]
    path.write_bytes(b"\n".join(lines))
    return path


class AntennaCheck(unittest.TestCase):
    """The antenna check run as a program on a probe cell, by hand: A 0.2132, B 0.0832 and Y 0.3 um2."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="avrow-antenna-")
        self.addCleanup(folder.cleanup)
        self.tmp = Path(folder.name)

    def run_check(self, lef_text=PROBE_LEF, schematic=CASES / "av_probe.cdl", extracted=CASES / "av_probe.spice",
                  cell="av_probe"):
        lef = self.tmp / f"{cell}.lef"
        if lef_text is not None:
            lef.write_text(lef_text)
        result = subprocess.run([sys.executable, str(CHECK), "--lef", str(lef), "--schematic", str(schematic),
                                 "--extracted", str(extracted), cell], cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def assert_fails(self, says, **arguments):
        code, lines = self.run_check(**arguments)
        self.assertEqual(code, 1, lines)
        self.assertEqual(lines[-1], "ANTENNA FAIL")
        self.assertTrue(any(says in line and line.startswith("FAIL") for line in lines), lines)

    def assert_passes(self, **arguments):
        code, lines = self.run_check(**arguments)
        self.assertEqual(code, 0, lines)
        self.assertEqual(lines[-1], "ANTENNA PASS")
        return lines

    def test_probe_passes(self):
        lines = self.assert_passes()
        self.assertIn("ok   av_probe Y diffusion area 0.3000 um2, extracted 0.3000 um2 (+0.0%)", lines)

    def test_gate_area_just_inside_and_past_five_percent(self):
        for factor in (1.049, 0.951):
            self.assert_passes(lef_text=set_area(PROBE_LEF, "A", "ANTENNAGATEAREA", f"{0.2132 * factor:.6f}"))
        for factor in (1.051, 0.949):
            self.assert_fails("av_probe A gate area",
                              lef_text=set_area(PROBE_LEF, "A", "ANTENNAGATEAREA", f"{0.2132 * factor:.6f}"))

    def test_diffusion_area_just_inside_and_past_ten_percent(self):
        for factor in (1.099, 0.901):
            self.assert_passes(lef_text=set_area(PROBE_LEF, "Y", "ANTENNADIFFAREA", f"{0.3 * factor:.6f}"))
        for factor in (1.101, 0.899):
            self.assert_fails("av_probe Y diffusion area",
                              lef_text=set_area(PROBE_LEF, "Y", "ANTENNADIFFAREA", f"{0.3 * factor:.6f}"))

    def test_another_pins_area_fails_in_both_orders(self):
        self.assert_fails("av_probe B gate area", lef_text=set_area(PROBE_LEF, "B", "ANTENNAGATEAREA", "0.2132"))
        self.assert_fails("av_probe A gate area", lef_text=set_area(PROBE_LEF, "A", "ANTENNAGATEAREA", "0.0832"))

    def test_spare_with_c_given_as_area_fails(self):
        lef = (ROOT / "lef" / "av_spare_x2n2.lef").read_text()
        area = re.search(r"PIN A\n(?:.*\n)*?\s*ANTENNAGATEAREA (\S+)", lef).group(1)
        schematic = ROOT / "cells" / "av_spare_x2n2" / "av_spare_x2n2.cdl"
        self.assert_fails("av_spare_x2n2 C gate area", lef_text=set_area(lef, "C", "ANTENNAGATEAREA", area),
                          schematic=schematic, cell="av_spare_x2n2")

    def test_missing_antenna_data_fails(self):
        self.assert_fails("A: no ANTENNAGATEAREA",
                          lef_text=re.sub(r"(PIN A\n(?:.*\n)*?)\s*ANTENNAGATEAREA .*\n", r"\1", PROBE_LEF, count=1))
        self.assert_fails("Y: no ANTENNADIFFAREA", lef_text=PROBE_LEF.replace("ANTENNADIFFAREA 0.3 LAYER Metal1 ;\n", ""))
        self.assert_fails("not OXIDE1", lef_text=PROBE_LEF.replace("OXIDE1", "OXIDE2", 1))

    def test_no_gate_on_the_net_fails(self):
        schematic = self.tmp / "no_gate.cdl"
        schematic.write_text((CASES / "av_probe.cdl").read_text().replace(" B VSS VSS sg13_lv_nmos", " A VSS VSS sg13_lv_nmos"))
        self.assert_fails("av_probe B gate area: no gate on the net", schematic=schematic)

    def test_garbled_lef_fails(self):
        self.assert_fails("cannot read", lef_text=set_area(PROBE_LEF, "A", "ANTENNAGATEAREA", "0.21x"))
        self.assert_fails("cut short", lef_text=PROBE_LEF.split("PIN VSS")[0])
        self.assert_fails("has no macro av_probe", lef_text=PROBE_LEF.replace("av_probe", "av_other"))

    def test_garbled_netlist_fails(self):
        extracted = self.tmp / "garbled.spice"
        extracted.write_text((CASES / "av_probe.spice").read_text().replace("ad=0.2p", "ad=0.2q"))
        self.assert_fails("is not a number", extracted=extracted)
        extracted.write_text((CASES / "av_probe.spice").read_text().replace("X1 n1 B VSS VSS", "X1 n1 B VSS"))
        self.assert_fails("four terminals", extracted=extracted)

    def test_inputs_not_utf8_fail(self):
        lef = with_bad_byte(PROBE_LEF, self.tmp / "av_probe.lef", 13)
        code, lines = self.run_check(lef_text=None)
        self.assertEqual((code, lines[-1]), (1, "ANTENNA FAIL"), lines)
        self.assertIn(f"FAIL av_probe: {lef} line 13: LEF is not UTF-8 text (byte 0xff at column 1)", lines)
        for name, source, line in (("schematic", CASES / "av_probe.cdl", 5), ("extracted", CASES / "av_probe.spice", 4)):
            with self.subTest(name):
                netlist = with_bad_byte(source.read_text(), self.tmp / source.name, line)
                self.assert_fails(f"{netlist} line {line}: netlist is not UTF-8 text", **{name: netlist})

    def test_lef_statement_without_its_value_fails(self):
        lef_text = PROBE_LEF.replace("DIRECTION INPUT ;", "DIRECTION", 1)
        self.assert_fails("av_probe.lef:12: cannot read 'DIRECTION'", lef_text=lef_text)

    def diode(self, **arguments):
        arguments.setdefault("lef_text", (CASES / "av_diode.lef").read_text())
        arguments.setdefault("schematic", CASES / "av_diode.cdl")
        arguments.setdefault("extracted", CASES / "av_diode.spice")
        return dict(arguments, cell="av_diode")

    def test_antenna_diode_input_passes_on_its_diffusion(self):
        lines = self.assert_passes(**self.diode())
        # 0.75 x 1.08 um of n+ on A
        self.assertIn("ok   av_diode A diffusion area 0.8100 um2, extracted 0.8100 um2 (+0.0%)", lines)

    def test_antenna_diode_area_just_inside_and_past_ten_percent(self):
        lef = (CASES / "av_diode.lef").read_text()
        self.assert_passes(**self.diode(lef_text=set_area(lef, "A", "ANTENNADIFFAREA", "0.8900")))
        self.assert_fails("more than 10% apart", **self.diode(lef_text=set_area(lef, "A", "ANTENNADIFFAREA", "0.8920")))
        self.assert_fails("more than 10% apart", **self.diode(lef_text=set_area(lef, "A", "ANTENNADIFFAREA", "0.7280")))

    def test_a_diode_with_a_on_its_substrate_side_fails(self):
        self.assert_fails("A diffusion area: no diffusion on the net", **self.diode(extracted=CASES / "av_diode_reversed.spice"))

    def test_an_input_on_gates_with_diffusion_alone_fails(self):
        self.assert_fails("A: drives gates in the schematic but has no ANTENNAGATEAREA",
                          **self.diode(schematic=CASES / "av_diode_gate.cdl"))

    def test_missing_inputs_fail(self):
        self.assert_fails("cannot read LEF", lef_text=None)
        self.assert_fails("cannot read netlist", schematic=self.tmp / "none.cdl")
        self.assert_fails("cannot read netlist", extracted=self.tmp / "none.spice")
        other = self.tmp / "other.spice"
        other.write_text((CASES / "av_probe.spice").read_text().replace("av_probe", "av_other"))
        self.assert_fails("has no subcircuit av_probe", extracted=other)


if __name__ == "__main__":
    unittest.main()
