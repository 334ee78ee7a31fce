"""Run decks as signoff does, for the command benches: the corner's header and cells, then the body."""

import os
import re
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


def bench_environment():
    """The project's root and the run's folder, header and netlist, as signoff gives them."""
    return Path.cwd(), Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def link_cosim(line, folder):
    """A d_cosim model's sim_args under $ROOT, linked into the run folder by a lowercase name.

    ngspice lowercases the .model line, quoted strings too, so a path with capitals would
    name no file; signoff links its own decks' co-simulators the same way.
    """
    def link(match):
        target = Path(match.group(1))
        name = f"cosim_{target.stem.lower()}"
        path = Path(folder) / name
        path.unlink(missing_ok=True)
        path.symlink_to(target)
        return f'sim_args=["./{name}"]'

    return re.sub(r'sim_args=\["([^"]+)"\]', link, line)


def compose(deck, header, netlist, root, folder):
    """A signoff-style run deck: title, the corner's header and cells, then the bench body."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    kept = []
    for line in body.splitlines():
        # the corner's netlist already holds every cell that build/ would give
        if re.match(r"\s*\.include\s+\"?\$ROOT/build/\w+\.spice", line, re.IGNORECASE):
            continue
        line = line.replace("$ROOT", str(root))
        if re.match(r"\s*\.model\s.*\bd_cosim\b", line, re.IGNORECASE):
            line = link_cosim(line, folder)
        kept.append(line)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"'] + kept) + "\n"


def start_ngspice(deck_text, folder, name, root):
    """Start one single-threaded ngspice run on its own deck, writing straight to its log."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    # the channel's netlists include their neighbours from $ROOT
    environment = dict(os.environ, ROOT=str(root))
    # a file, not a pipe: a run left unread while another is awaited cannot stall on it
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    return name, log, process


def finish_ngspice(run):
    """Wait for a run; its output, or BenchError if it failed or reported an error."""
    name, log, process = run
    process.wait()
    output = log.read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {process.returncode}), see {log}")
    for line in output.splitlines():
        if re.search(r"^\s*error|simulation\(s\) aborted|measure .* failed", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' on {name}")
    return output


def run_ngspice(deck_text, folder, name, root):
    return finish_ngspice(start_ngspice(deck_text, folder, name, root))


def read_measures(log_text, names):
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing measures {missing}")
    return found
