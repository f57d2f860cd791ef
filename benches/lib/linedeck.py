"""Line and bias deck"""
from dataclasses import dataclass, field

from benches.lib import decks, spice

STAGES = 5
TAPS = [f"t{index}" for index in range(STAGES + 1)]
TAPS_B = [f"{tap}b" for tap in TAPS]
CELLS = ["dll_stage", "dll_tap", "dll_bias", "dll_comb", "dll_pfd", "dll_obuf"]


def line_text():
    return (spice.ROOT / "spice/dll_line.sp").read_text()


@dataclass
class LineDeck:
    """One line-and-bias deck: bias, line, combiner and the detector's receivers on every tap.

    vctrl is a voltage or the body of a source (for example a pwl), and stop
    a time in seconds or as ngspice writes it. With
    output_buffer the combiner drives the CML-to-CMOS buffer and its load,
    otherwise 1 Ohm loads. supply names the node that the blocks sit on,
    and supply_lines build it from vdd.
    """
    title: str
    band: int
    vctrl: object
    reference: str
    probe: str
    saved: list
    stop: float
    step: float
    cells: str = ""
    line: str = ""
    varied: str = ""
    names: tuple = ("dll_bias", "dll_line", "dll_comb")
    output_buffer: bool = False
    tap_loads: bool = False
    supply: str = "vdd"
    supply_lines: str = ""
    operating_point: str = decks.OP_SOURCE_STEPPING
    before_tran: list = field(default_factory=list)
    print_step: float = 5e-12

    def text(self):
        cells = self.cells or spice.cell_netlist(CELLS)
        line = self.line or line_text()
        bias, line_name, comb = self.names
        supply = self.supply
        vctrl = self.vctrl if isinstance(self.vctrl, str) else f"{self.vctrl:.5f}"
        inputs = decks.static_inputs({**decks.band_levels(self.band), "preset": False})
        taps = " ".join(TAPS)
        taps_b = " ".join(TAPS_B)

        # the detector's receiver and its fan-out (72 fins of gate) on every tap
        receivers = "\n".join(f"Xpdin{index} {supply} 0 {tap} pdin{index} pd_rx\n"
                              f"Cpdin{index} pdin{index} 0 {decks.RECEIVER_LOAD}"
                              for index, tap in enumerate(TAPS))

        # combiner loads
        if self.output_buffer:
            output = (f"Xobuf {supply} 0 outp outn clk_out dll_obuf\n"
                      "* clk_out carries 20 fF and an INVx4\n"
                      "Cload clk_out 0 20f\n"
                      f"Xload {supply} 0 clk_out clk_outb bench_inv4\n"
                      "Cloadb clk_outb 0 1f")
        else:
            output = f"Rlp {supply} outp 1\nRln {supply} outn 1"
        loads = ""
        if self.tap_loads:
            loads = "\n".join(f"C{node} {node} 0 {{cwire}}" for node in
                              TAPS + TAPS_B + ["outp", "outn", "vbn", "vbp", "vbcp", "vctrl"])
        control = "\n".join(self.before_tran)
        stop = self.stop if isinstance(self.stop, str) else f"{self.stop:.4e}"
        saved = " ".join(self.saved)
        return f"""{self.title}
{spice.header_text()}
{cells}
{decks.DRIVERS}
{line}
{self.varied}
{decks.OPTIONS}
{self.operating_point}
vdd vdd 0 {{vdd}}
{self.supply_lines}
{self.reference}
{inputs}
vctl vctrl 0 {vctrl}
Xbias {supply} 0 vctrl preset vbn vbp vbcp {decks.pump_ports(decks.pump_code(self.band), supply)} {bias}
Xline {supply} 0 in {taps} {taps_b} vbn vbp b0 b1 b2 b3 b4 {line_name}
Xcomb {supply} 0 {taps} {taps_b} outp outn {comb}
{output}
{receivers}
{loads}
.control
{control}
tran {self.print_step * 1e12:g}p {stop} 0 {self.step * 1e12:g}p
rusage all
wrdata {self.probe} {saved}
.endc
.end
"""
