"""Figures of the sized point behind doc/design.rst: margins, quarter width, bias currents."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tia import bench, params, schematic, sizing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "tia.spice"

BIAS_DECK = """* bias currents
xdut inp inn outp outn vdd 0 tia
vdd vdd 0 {vdd}
.control
op
let pair_ua = @n.xdut.xbias.xm1_1.nsg13_lv_nmos[ids] * DIODE * 1e6
let half_ma = @n.xdut.xmirror.xmloadp1.nsg13_lv_pmos[ids] * LOADS * 1e3
let kick_ua = @n.xdut.xbias.xmkick.nsg13_lv_nmos[ids] * 1e6
print pair_ua
print half_ma
print kick_ua
.endc
.end
"""


def main():
    value = params.load()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)

        print("Saturation margin VDS - Vdsat, least device at each corner (V)")
        for corner in sizing.HEADROOM_CORNERS:
            margin = sizing.margins(NETLIST, corner, folder / f"margins_{corner}")
            device = min(margin, key=margin.get)
            print(f"  {corner:12} {margin[device]:.3f}  {device}")
            for group in ("xpair", "xmirror", "xbias"):
                least = min(v for k, v in margin.items() if k.startswith(group))
                print(f"    {group:10} {least:.3f}")

        print("Bias currents")
        deck = folder / "bias.sp"
        deck.write_text(BIAS_DECK.replace("DIODE", str(value["bias"]["diode_units"]))
                        .replace("LOADS", str(value["load"]["load_units"])))
        for corner in bench.corners():
            figures = bench.run(deck, corner, NETLIST, folder / f"bias_{corner}",
                                need=("pair_ua", "half_ma", "kick_ua"))
            print(f"  {corner:12} pair {figures['pair_ua']:6.1f} uA  half {figures['half_ma']:.3f} mA  "
                  f"kick {figures['kick_ua']:.4f} uA")

        print("Input width at ss_hot")
        for label, scale in (("sized", 1), ("quarter", 4)):
            variant = params.load()
            variant["input"]["unit_w_um"] /= scale
            file = folder / f"{label}.toml"
            sizing.write(variant, file)
            netlist = schematic.build(folder / label, file)
            figures = bench.run("ac", "ss_hot", netlist, folder / f"ac_{label}", need=("f3db_mhz", "zt_ohm"))
            print(f"  {label:8} {variant['input']['units'] * variant['input']['unit_w_um']:5.2f} um  "
                  f"f3db {figures['f3db_mhz']:.0f} MHz  Zt {figures['zt_ohm']:.0f} ohm")


if __name__ == "__main__":
    main()
