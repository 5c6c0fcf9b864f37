"""ngspice decks and runs"""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ember.char import CharError
from ember.char.corners import model_lines, spiceinit

# lines of an ngspice log that void a run
FATAL = ("error", "timestep too small", "singular matrix", "aborted", "no such vector")


def net(port):
    """Bench net of a cell port."""
    return "0" if port == "VSS" else port.lower()


def header(title, corner, netlist, vdd):
    return [f"* {title}", *model_lines(corner), f".param vdd={vdd:g}",
            f".include {Path(netlist).resolve()}"]


def instance(target):
    return f"xcell {' '.join(net(port) for port in target.ports)} {target.name}"


def arc_deck(target, arc, corner, points):
    """One process for a whole arc: the pin rises and falls at every grid point."""
    pin = net(arc.pin)
    first = points[0]
    lines = [f"{target.name} {arc.label} at {corner.name}"]
    lines += header(f"{target.name}, arc {arc.label}, corner {corner.name}", corner,
                    target.netlist, corner.vdd)
    lines += [f".param ramp={first.ramp:.6g}n t1={points[0].windows[0][0] * 1e9:g}n "
              f"t2={first.second_edge:.6g}n load={first.load:g}p",
              "vsupply vdd 0 {vdd}",
              f"vpin {pin} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vdd}} {{t2}} {{vdd}} {{t2+ramp}} 0)"]
    for side, level in arc.side:
        lines.append(f"vside_{net(side)} {net(side)} 0 {'{vdd}' if level else '0'}")
    lines.append(instance(target))
    lines.append(f"cload {net(arc.output)} 0 {{load}}")
    lines += [".control"]
    for number, point in enumerate(points):
        lines += [f"alterparam ramp={point.ramp:.6g}n",
                  f"alterparam t2={point.second_edge:.6g}n",
                  f"alterparam load={point.load:g}p",
                  "reset",
                  f"tran {point.step:.6g}n {point.stop:.6g}n",
                  f"wrdata {data_name(number)} v({pin}) v({net(arc.output)}) "
                  "i(vsupply) i(vpin)",
                  f"echo \"point {number} done\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_vectors(arc):
    return {"input": f"v({net(arc.pin)})", "output": f"v({net(arc.output)})",
            "supply": "i(vsupply)", "source": "i(vpin)"}


def data_name(number):
    return f"point_{number:02d}.txt"


def leakage_deck(target, corner, states):
    """One process for every input state of a cell: the static supply power."""
    inputs = [pin for pin, _ in states[0]]
    lines = [f"{target.name} leakage at {corner.name}"]
    lines += header(f"{target.name}, leakage, corner {corner.name}", corner,
                    target.netlist, corner.vdd)
    lines.append(".param " + " ".join(f"level_{net(pin)}=0" for pin in inputs))
    lines.append("vsupply vdd 0 {vdd}")
    for pin in inputs:
        lines.append(f"vpin_{net(pin)} {net(pin)} 0 {{level_{net(pin)}*vdd}}")
    lines += [instance(target), ".control"]
    for number, state in enumerate(states):
        lines += [f"alterparam level_{net(pin)}={int(level)}" for pin, level in state]
        lines += ["reset", "op",
                  "let leakage = -i(vsupply) * vdd",
                  f"echo \"state {number} = $&leakage\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Usage:
    peak_mb: float       # largest resident set of the ngspice process
    cpu_s: float         # user and system time of the process


def run(folder, deck):
    """Run one deck in its own folder with the characteriser's spiceinit;
    returns the log."""
    return run_measured(folder, deck)[0]


def run_measured(folder, deck):
    """run(), and the Usage of the ngspice process. A process that the
    kernel kills, for memory or otherwise, is an error."""
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # reap it here, so that the usage is this process's own
        _, code, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(code)
        process.returncode = status
    text = (folder / "run.log").read_text(errors="replace")
    if status < 0:
        raise CharError(f"ngspice was killed by signal {-status}; see {folder / 'run.log'}")
    if status != 0:
        fatal = [line.strip() for line in text.splitlines()
                 if any(word in line.lower() for word in FATAL)]
        said = f" ({fatal[0]})" if fatal else ""
        raise CharError(f"ngspice exited with {status}{said}; see {folder / 'run.log'}")
    # ru_maxrss is in KiB on Linux
    return text, Usage(usage.ru_maxrss / 1024, usage.ru_utime + usage.ru_stime)


def check_log(text, markers):
    """Refuse a log with an error line, or without every expected marker."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL):
            raise CharError(f"ngspice: {line.strip()}")
    present = set(text.splitlines())
    missing = [marker for marker in markers if marker not in present]
    if missing:
        raise CharError(f"ngspice stopped before '{missing[0]}'")


class Session:
    """One ngspice process in pipe mode, fed command by command, so that a
    search can choose each run from the last. The whole exchange goes to
    run.log in the session's folder."""

    def __init__(self, folder, deck):
        if shutil.which("ngspice") is None:
            raise CharError("ngspice is not on PATH")
        self.folder = Path(folder)
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "run.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def command(self, lines):
        """Output of a group of commands, up to a marker echoed after them;
        refuses an error line and a process that ends first."""
        self.count += 1
        marker = f"group {self.count} done"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho \"{marker}\"\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise CharError(f"ngspice ended early; see {self.folder / 'run.log'}") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.writelines(output)
                self.log.flush()
                raise CharError(f"ngspice ended before '{marker}'; "
                                f"see {self.folder / 'run.log'}")
            if line.strip() == marker:
                break
            output.append(line)
        self.log.writelines(output + [line])
        self.log.flush()
        text = "".join(output)
        check_log(text, [])
        return text
