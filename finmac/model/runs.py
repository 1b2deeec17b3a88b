"""Block runs of the model: each deck under benches/model/ through the corner's header and the cells' netlist."""
import re
import subprocess
from pathlib import Path

from finmac.host import compose as compose_deck
from finmac.session import ERROR

DECKS = Path("benches/model")


class BlockError(RuntimeError):
    """A block run failed, or its output can't be read."""


def compose(body, env, title, params=None):
    """A deck: a title, the corner's header, the netlist, then the body with its parameters set (finmac.host.compose
    drops the body's includes of cells and, with an extracted column, inlines its benches and renames bitcell nodes)."""
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name}={value}", body)
        if count != 1:
            raise BlockError(f"{title}: the deck has no single .param {name} to set")
    try:
        return compose_deck(body, env, f"* {title}")[0]
    except ValueError as error:
        raise BlockError(f"{title}: {error}") from None


def start(deck, env, name, params=None):
    """Write the deck into the run folder and start ngspice on it; finish() waits for it."""
    folder = Path(env["folder"])
    source = Path(deck)
    if not source.is_file():
        raise BlockError(f"{source}: no such deck")
    path = folder / f"{name}.sp"
    path.write_text(compose(source.read_text(), env, f"{name} at {env.get('corner', 'this corner')}", params))
    return start_deck(path, env, name)


def start_deck(path, env, name):
    """Start ngspice on a deck already written into the run folder."""
    log = open(Path(env["folder"]) / f"{name}.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", Path(path).name], cwd=env["folder"], stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return name, process, log


def finish(started, minutes=30):
    name, process, log = started
    try:
        process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from None
    finally:
        log.close()
    text = Path(log.name).read_text(errors="replace")
    found = ERROR.search(text)
    if found:
        raise BlockError(f"{name}: ngspice: {found.string[found.start():].splitlines()[0][:160]}; see {log.name}")
    if process.returncode:
        raise BlockError(f"{name}: ngspice exit code {process.returncode}; see {log.name}")
    return text


def stop(started):
    """End a run that is no longer wanted."""
    name, process, log = started
    process.kill()
    process.wait()
    log.close()


def run(deck, env, name, params=None, minutes=30):
    return finish(start(deck, env, name, params), minutes)
