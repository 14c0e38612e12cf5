"""Run one ngspice bench at one corner of the project, outside signoff.

    python -m backphasedriver.sim benches/cal.sp --corner tt [--seed N] [--out run/cal-tt]
                                  [--param code=6 ...]

The corners are the ones of signoff/backphasedriver.limits.toml. The deck carries no models: this
runner puts the kit's corner sections, the temperature, the seed and the corner's parameters around
it, the way signoff does for its own runs, so one deck serves both. Relative .include paths are taken
from the deck's folder, $ROOT is the project's root, and a d_cosim sim_args file is linked into the
run folder (ngspice lowers the case of that path). ngspice runs in the run folder, on one thread, so
the raw files that a deck writes land there. Exit status: ngspice's, or 1 when its log holds an error.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "backphasedriver.limits.toml"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|no such command", re.M)


def corners():
    """{name: corner table} from the locked limits file."""
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, seed=None):
    """Model sections, temperature, seed and the corner's parameters."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}"]
    return lines


def parameters(corner, extra):
    values = {"vdd": corner["vdd"], **corner.get("params", {}), **extra}
    return [f".param {name}={value}" for name, value in values.items()]


def body(deck, folder):
    """The deck less its title and .end, with includes made absolute and sim_args files linked."""
    text = deck.read_text().replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT))
    lines = text.split("\n")[1:]
    out = []
    for line in lines:
        match = re.match(r"""(?i)(\.inc\w*\s+)['"]?([^'"\s]+)['"]?(.*)""", line)
        if match and not os.path.isabs(match[2]):
            line = f"{match[1]}{(deck.parent / match[2]).resolve()}{match[3]}"
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    text = "\n".join(out)

    def link(match):
        place = folder / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def spiceinit(folder):
    osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, corner_name, out, seed=None, extra=None, quiet=False):
    """Run the deck; returns (exit status, log text)."""
    deck, out = Path(deck).resolve(), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corner = corners()[corner_name]
    spiceinit(out)
    text = [f"* {deck.name} at {corner_name}" + (f", sample {seed}" if seed else ""), *header(corner, seed),
            body(deck, out), *parameters(corner, extra or {}), ".end", ""]
    (out / "deck.sp").write_text("\n".join(text))
    with open(out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"SPICE_USERINIT_DIR": str(out.resolve())})
    logtext = (out / "run.log").read_text(errors="replace")
    status = done.returncode or (1 if ERROR.search(logtext) else 0)
    if not quiet:
        for line in logtext.split("\n"):
            if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$", line) or ERROR.search(line):
                print(line.strip())
    return status, logtext


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the corner's")
    args = parser.parse_args(argv)
    extra = dict(item.split("=", 1) for item in args.param)
    out = args.out or f"run/{Path(args.deck).stem}-{args.corner}" + (f"-s{args.seed}" if args.seed else "")
    status, _ = run(args.deck, args.corner, out, args.seed, extra)
    print(f"run folder: {out}; exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
