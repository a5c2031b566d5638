import os
import re
import subprocess
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The same settings as the decks that signoff runs itself.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


class DeckError(Exception):
    pass


def subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def cells_of(netlist):
    try:
        with open(netlist) as handle:
            return subcircuits(handle.read())
    except OSError as error:
        raise DeckError(f"cannot read the cells: {error}")


def inline(path, skip, replace=None, seen=None):
    """Lines of a project netlist with its project includes in line, less the subcircuits in skip,
    which signoff supplies from the corner's cells."""
    seen = set() if seen is None else seen
    path = os.path.realpath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read().replace("$ROOT", ROOT)
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}")
    for old, new in (replace or {}).items():
        text = text.replace(old, new)

    out, dropping = [], False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in skip:
            dropping = True
        if dropping:
            dropping = not ENDS.match(line)
            continue
        include = INCLUDE.match(line)
        if include and os.path.realpath(include.group(1)).startswith(ROOT + os.sep):
            out.extend(inline(include.group(1), skip, replace, seen))
            continue
        if END.match(line):
            continue
        out.append(line)
    return out


def assemble(template, header, netlist, parameters, vdd=None, temp=None, replace=None):
    """A deck of the template on signoff's header and cells. Supply, temperature and parameters come
    after the header and the template's defaults, because ngspice keeps the last of each."""
    body = inline(template, cells_of(netlist), replace)
    lines = [body[0], f'.include "{header}"', f'.include "{netlist}"']
    lines.extend(body[1:])
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.extend(f".param {name}={value}" for name, value in parameters.items())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, minutes):
    """Runs one deck in its own folder. Returns the lines of its log and the CPU seconds of the
    ngspice process, which wait4 gives for this child alone while others run beside it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    process = subprocess.Popen(["ngspice", "-b", "-o", "run.log", name], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    timer = threading.Timer(60 * minutes, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise DeckError(f"{folder}: ngspice ran past {minutes} minutes")
    if process.returncode:
        raise DeckError(f"{folder}: ngspice exited with {process.returncode}")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DeckError(f"{folder}: {error}")
    return lines, usage.ru_utime + usage.ru_stime
