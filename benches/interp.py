"""Interp bench: the eight outputs' spacing at 250 MHz before and after trim, one mismatch sample a run."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kedrin import line, oppoint, pulses, spice, trim, waveform  # noqa: E402

CELLS = ["buf_1", "inv_1", "inv_2", "clkbuf_2", "dfxtp_1", "dfrtp_1", "dfstp_1"]
DECK = Path(__file__).resolve().parent / "interp.spice"
PHASES = trim.PHASES
NOMINAL = 16
REACH = 4
OFFSETS = list(range(-REACH, REACH + 1))
ALIGN_EDGES = (2, 4)
START = 7
FINAL = START + len(OFFSETS) + 3
POINTS = 200
CODE_EDGE = 100e-12
STEP_GUESS = 0.85
BAND_POINTS = 3
ALIGN_TOLERANCE = 0.2e-12
ALIGN_LIMIT = 1e-12
OUTPUTS = [f"v(clk_adc{k})" for k in range(1, PHASES + 1)]
VECTORS = ["v(ph0)", "v(det0)", "v(det8)"] + OUTPUTS


def supply(header):
    found = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not found:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(found[1])


class Session:
    """One ngspice process in pipe mode, so that every run of a sample shares its mismatch draw."""

    def __init__(self, deck, folder, name):
        self.folder = Path(folder).resolve()
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=spice.environment(), text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8")

    def send(self, *commands):
        """Run commands and wait for them. Any ngspice error raises."""
        self.count += 1
        marker = f"kedrin-done-{self.count}"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.write("".join(output))
                raise spice.SimulationError(f"ngspice stopped during: {commands[0]}")
            if text.strip() == marker:
                break
            output.append(text)
        output = "".join(output)
        self.log.write(output)
        self.log.flush()
        found = spice.ERROR.search(output)
        if found:
            raise spice.SimulationError(f"ngspice failed during {commands[0]!r}: {found[0]}")
        return output

    def close(self):
        """End the session, with its run time and time points at the end of its log."""
        if self.process.poll() is None:
            rest, _ = self.process.communicate("rusage all\nquit\n")
            self.log.write(rest)
        self.log.close()


def band_deck(header, netlist, vdd):
    """The line alone with stand-in tap loads, for the band table."""
    loads = []
    for k in range(PHASES + 1):
        loads += [f"Xla{k} ph{k} 0 0 vdd vdd la{k} sky130_fd_sc_hd__inv_2", f"Xlb{k} ph{k} 0 0 vdd vdd lb{k} sky130_fd_sc_hd__inv_2",
                  f"Xlc{k} ph{k} 0 0 vdd vdd lc{k} sky130_fd_sc_hd__inv_1", f"Xld{k} ph{k} 0 0 vdd vdd ld{k} sky130_fd_sc_hd__buf_1",
                  f"Cwt{k} ph{k} 0 10f"]
    taps = " ".join(f"ph{k}" for k in range(PHASES + 1))
    return "\n".join([
        "* interp bench, band table of the line with stand-in loads", spice.head(header, netlist), '.include "kit_cells.spice"',
        ".param vd=0 bit0=0 bit1=0", ".param vcmv={vcm*vdd/1.8}", "Vdd vdd 0 {vdd}", "Vcnt vcnt 0 {vcmv+vd/2}",
        "Vcntb vcntb 0 {vcmv-vd/2}", "Vb0 b0s 0 {vdd*(1-bit0)}", "Vb1 b1s 0 {vdd*(1-bit1)}", "Rb0 b0s b0n {rsource}",
        "Rb1 b1s b1n {rsource}", "Xb0 b0n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1", "Xb1 b1n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1",
        "Vsrc src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} 20n 40n)", "Rin src in {rsource}",
        f"Xline in vcnt vcntb band0 band1 {taps} vdd 0 delay_line", *loads, ".option method=trap", ".end", ""])


def band_point(header, netlist, folder, values, vdd, period):
    """Band and first vd from the line's band table, and the line delay's slope against vd (s/V) near D = T."""
    vds = np.linspace(-values["vlock"], values["vlock"], BAND_POINTS)
    middle = values["vcm"] * vdd / 1.8
    session = Session(band_deck(header, netlist, vdd), folder, "band")
    delays = {}
    # Each run stops once ph8 is up, so the points before the stop are those of the whole 12 ns run.
    try:
        for band in range(4):
            row = []
            for index, vd in enumerate(vds):
                name = f"band{band}_{index}.txt"
                session.send(f"alter vb0 dc={vdd * (1 - (band & 1)):g}", f"alter vb1 dc={vdd * (1 - (band >> 1)):g}",
                             f"alter vcnt dc={middle + vd / 2:.7f}", f"alter vcntb dc={middle - vd / 2:.7f}",
                             "save v(ph0) v(ph8)", f"stop when v(ph8) > {0.75 * vdd:.6g}", "tran 50p 12n 0 50p",
                             f"wrdata {name} v(ph0) v(ph8)", "destroy all", "delete all")
                time, wave = waveform.load(Path(folder) / name)
                start = waveform.crossings(time, wave["v(ph0)"], vdd / 2, "rise")
                end = waveform.crossings(time, wave["v(ph8)"], vdd / 2, "rise")
                if start.size != 1 or end.size != 1:
                    raise ValueError(f"band {band} at vd {vd:.3f} V: ph0 and ph8 need one rising edge each")
                row.append(end[0] - start[0])
            delays[band] = np.array(row)
    finally:
        session.close()
    band, vd = line.lock_point(vds, delays, period, values["vlock"])
    # a quadratic in ln D through the points gives the relative gain, and D is T at the lock
    gain = np.polyder(np.polyfit(vds, np.log(delays[band]), 2))
    return band, vd, lambda near: period * float(np.polyval(gain, near)), delays


def level_bits(code):
    """Gray bits of a code, bit 0 first."""
    word = pulses.gray(code)
    return [(word >> bit) & 1 for bit in range(5)]


def code_sources(vdd):
    """Each interpolator's code bits at the nominal code, through the controller's cells. The sweep and the
    chosen codes are written into the sources' waveforms while the run is stopped."""
    lines = []
    for k in range(1, PHASES + 1):
        for bit, value in enumerate(level_bits(NOMINAL)):
            lines += [f"Vc{k}_{bit} rc{k}_{bit} 0 pwl(0 {vdd * value:g} 1 {vdd * value:g})",
                      f"Rc{k}_{bit} rc{k}_{bit} sc{k}_{bit} {{rsource}}",
                      f"Xc{k}_{bit} sc{k}_{bit} 0 0 vdd vdd code{k}_{bit} sky130_fd_sc_hd__buf_1"]
    return lines


def code_waves(k, levels, first, period, vdd):
    """Interpolator k's bit waveforms for codes levels[0], levels[1], ..., as pwl points for each bit.

    Level i moves in 0.7 T after ph(k) of reference edge first + i - 1, clear of both the ramp and the latch edge
    (ph(k+3)), so it is latched whole and rules the ramps of edge first + i + 1.
    """
    words = [level_bits(code) for code in levels]
    waves = []
    for bit in range(5):
        points = [0.0, vdd * words[0][bit]]
        for index in range(1, len(levels)):
            when = edge_time(first + index - 1, period) + (k + 1) * period / PHASES + 0.7 * period
            points += [when, vdd * words[index - 1][bit], when + CODE_EDGE, vdd * words[index][bit]]
        points += [1.0, points[-1]]
        waves.append(points)
    return waves


def deck(header, netlist, period, vdd, band, vd):
    # The latches come up holding the first code. Left to the operating point one can sit half way, and its late
    # resolution kicks the bias nodes, whose 40 ns settling then moves every edge.
    bits = level_bits(NOMINAL)
    nodesets = [f".nodeset v(xinterp{k}.s{bit})={vdd * bits[bit]:g} v(xinterp{k}.sb{bit})={vdd * (1 - bits[bit]):g}"
                for k in range(1, PHASES + 1) for bit in range(5)]
    return "\n".join([
        f"* interp bench at {1e-6 / period:.0f} MHz", spice.head(header, netlist), '.include "kit_cells.spice"',
        f".param vd={vd:.7f} bit0={band & 1} bit1={band >> 1}", f'.include "{DECK}"', "",
        "* codes, Gray, through the controller's cells", *code_sources(vdd), "", *nodesets, "",
        ".option method=trap klu", ".end", ""])


def edge_time(index, period):
    """The reference source's rising edge of the given index."""
    return period / 4 + index * period


def reference_edges(time, wave, vdd, period):
    """ph0's rising edges, indexed by the reference edge that launched them."""
    edges = waveform.crossings(time, wave["v(ph0)"], vdd / 2, "rise")
    if edges.size < 2 or np.any(np.abs(np.diff(edges) - period) > period / 8):
        raise ValueError("ph0 does not run at the reference period")
    return edges


def output_times(time, wave, vdd, period, frame):
    """Each output's rising edge after its tap, from the ph0 edge at frame (s)."""
    times = []
    for k, name in enumerate(OUTPUTS, 1):
        edges = waveform.crossings(time, wave[name], vdd / 2, "rise")
        later = edges[edges > frame + k * period / PHASES]
        if later.size == 0 or later[0] > frame + (k + 6) * period / PHASES:
            raise ValueError(f"output {k} has no edge in the cycle from {frame:.4e} s")
        times.append(later[0] - frame)
    return np.array(times)


class Run:
    """The sample's one transient, stopped between its parts."""

    def __init__(self, session, period, vdd, vcm):
        self.session, self.period, self.vdd, self.vcm = session, period, vdd, vcm
        self.count = 0

    def until(self, index, fraction, first=False):
        """Run on to fraction of a cycle after reference edge index; return the waveform so far."""
        return self.run_to(edge_time(index, self.period) + fraction * self.period, first)

    def run_to(self, when, first=False, rising=None):
        """Run on past time when (s), and then on to the first point where the vector rising is above
        mid-supply if one is given; return the waveform so far."""
        step = self.period / POINTS
        go = ["resume"]
        if first:
            go = [f"save {' '.join(VECTORS)}", f"tran {step:.4e} {edge_time(FINAL + 2, self.period):.6e} 0 {step:.4e}"]
        stop = f"stop when time > {when:.6e}"
        if rising:
            stop += f" when {rising} > {self.vdd / 2:g}"
        self.count += 1
        name = f"part{self.count}.txt"
        self.session.send("delete all", stop, *go, f"wrdata {name} {' '.join(VECTORS)}")
        return waveform.load(self.session.folder / name)

    def finish(self):
        """The run up to output 1's edge after cycle FINAL, the last that the trimmed spacing reads.

        The run goes on past the reference's next falling edge and stops at output 1's first point above mid-supply.
        A stop at a given time sets a breakpoint of its own there, which would move every later time point, so
        it is the source's own breakpoint that starts the search.
        """
        return self.run_to(edge_time(FINAL + 1, self.period) + self.period / 2, rising=OUTPUTS[0])

    def offset(self, time, wave, index):
        """Buffered ph8 against the buffered ph0 edge that reference edge index launched."""
        start = edge_time(index, self.period)
        value, _ = trim.nearest_offset(time, wave["v(det0)"], wave["v(det8)"], self.vdd / 2, start, start + self.period)
        return value

    def set_vd(self, vd):
        middle = self.vcm * self.vdd / 1.8
        self.session.send(f"alter vcnt dc={middle + vd / 2:.7f}", f"alter vcntb dc={middle - vd / 2:.7f}")

    def set_codes(self, levels, first):
        """Each interpolator's code levels from reference edge first on (levels[k][0] holds until then)."""
        commands = []
        for k, codes in enumerate(levels, 1):
            for bit, points in enumerate(code_waves(k, codes, first, self.period, self.vdd)):
                commands.append(f"alter @vc{k}_{bit}[pwl] = [ {' '.join(f'{value:.6e}' for value in points)} ]")
        self.session.send(*commands)


def align(run, vd, slope):
    """Steps on vd, each two cycles after the last, towards buffered ph0 and ph8 edges that meet.

    The slope is the band table's, which has the line's relative gain within a few percent, so two steps from the
    table's first guess leave well under a picosecond.
    """
    tried = []
    for index in ALIGN_EDGES:
        time, wave = run.until(index, 0.5, first=not tried)
        offset = run.offset(time, wave, index)
        tried.append((vd, offset))
        if abs(offset) > ALIGN_TOLERANCE:
            vd = vd - offset / slope(vd)
            run.set_vd(vd)
    return vd, tried


def main():
    header, netlist, folder = spice.setting()
    spice.kit_cells(netlist, folder, CELLS)
    view = spice.line_view(netlist)
    values = oppoint.read()
    vdd = supply(header)
    period = 1 / values["fref"]
    lsb = period / PHASES / trim.STEPS

    band, vd, slope, _ = band_point(header, netlist, folder, values, vdd, period)
    session = Session(deck(header, netlist, period, vdd, band, vd), folder, "interp")
    run = Run(session, period, vdd, values["vcm"])
    try:
        vd, tried = align(run, vd, slope)

        # untrimmed outputs on edge START - 2, and each output's target code from them
        time, wave = run.until(START - 1, 0.85)
        residual = run.offset(time, wave, START - 1)
        if abs(residual) > ALIGN_LIMIT:
            raise ValueError(f"ph0 and ph8 are {residual * 1e12:.2f} ps apart after {len(ALIGN_EDGES)} steps on vd")
        frames = reference_edges(time, wave, vdd, period)
        untrimmed_edges = trim.cycle_edges(time, wave, OUTPUTS, vdd / 2, frames[START - 2] + period / PHASES / 2)
        untrimmed, _ = trim.worst(trim.spacing_errors(untrimmed_edges, period))
        aims = trim.targets(untrimmed_edges, period, STEP_GUESS * lsb, NOMINAL, REACH)
        codes = aims[:, None] + np.array(OFFSETS)[None, :]
        sweep = [[NOMINAL] + list(row) for row in codes]
        run.set_codes(sweep, START - 1)

        # each interpolator through the codes around its target, one a cycle
        time, wave = run.until(START + len(OFFSETS) + 1, 0.75)
        frames = reference_edges(time, wave, vdd, period)
        table = np.array([output_times(time, wave, vdd, period, frames[START + index])
                          for index in range(1, len(OFFSETS) + 1)]).T
        dnl = np.array([trim.dnl(row, lsb) for row in table])
        chosen, _, predicted = trim.choose(table, codes, period)

        # the chosen codes, set once the run has stopped after the sweep, and checked on edge FINAL
        hold = FINAL - START - len(OFFSETS) - 1
        run.set_codes([levels + [levels[-1]] * hold + [code] for levels, code in zip(sweep, chosen)], START - 1)
        time, wave = run.finish()
        frames = reference_edges(time, wave, vdd, period)
        trimmed_edges = trim.cycle_edges(time, wave, OUTPUTS, vdd / 2, frames[FINAL] + period / PHASES / 2)
        errors = trim.spacing_errors(trimmed_edges, period)
        trimmed, _ = trim.worst(errors)
        final_offset = run.offset(time, wave, FINAL)
    finally:
        session.close()

    steps = np.diff(table, axis=1)
    print(f"interp bench, {view}, schematic interpolators and output buffers, {1e-6 / period:.0f} MHz")
    for k in range(PHASES):
        print(f"interpolator {k + 1}: target {aims[k]}, code {chosen[k]}, steps {' '.join(f'{s * 1e12:.1f}' for s in steps[k])} ps, "
              f"DNL {' '.join(f'{d:+.2f}' for d in dnl[k])} LSB")
    print(f"align steps: {', '.join(f'{v:.5f} V {f * 1e12:+.2f} ps' for v, f in tried)}")
    print(f"trimmed spacing errors: {' '.join(f'{e * 1e12:+.2f}' for e in errors)} ps")
    print(f"band = {band}")
    print(f"vd_v = {vd:.5f}")
    print(f"align_offset_ps = {residual * 1e12:.3f}")
    print(f"trimmed_offset_ps = {final_offset * 1e12:.3f}")
    print(f"untrimmed_error_ps = {untrimmed * 1e12:.2f}")
    print(f"predicted_error_ps = {predicted * 1e12:.2f}")
    print(f"spacing_error_ps = {trimmed * 1e12:.2f}")
    print(f"step_ps_min = {steps.min() * 1e12:.2f}")
    print(f"step_ps_max = {steps.max() * 1e12:.2f}")
    print(f"dnl_lsb_min = {dnl.min():.3f}")
    print(f"dnl_lsb_max = {dnl.max():.3f}")
    print(f"code_min = {chosen.min()}")
    print(f"code_max = {chosen.max()}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"interp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
