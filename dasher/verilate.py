"""Verilator builds and runs of the logic and the model."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A short C++ build: the simulations are short, so -O1 pays for itself.
MAKE_FLAGS = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1"


class VerilateError(RuntimeError):
    pass


def tool(name):
    """Path of a tool, or an error that names it."""
    path = shutil.which(name)
    if path is None:
        raise VerilateError(f"{name} is not on PATH")
    return path


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def build(folder, sources, top, name=None, defines=(), includes=(), options=()):
    """Build a Verilator binary of top from sources in folder; return its path.

    Sources (Verilator configuration files among them) and include folders
    are taken relative to the project root. The log of the build is kept as
    folder/NAME.build.log.
    """
    verilator = tool("verilator")
    tool("make")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = name or top
    objects = folder / f"{name}.obj"
    paths = [Path(source) if Path(source).is_absolute() else ROOT / source for source in sources]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise VerilateError("missing source: " + ", ".join(missing))
    command = [verilator, "--binary", "--timing", "-j", "1", "-Wno-fatal",
               "--timescale", "1ps/1ps", "--top-module", top,
               "-Mdir", str(objects), "-o", str(folder / name),
               "-MAKEFLAGS", MAKE_FLAGS]
    command += list(options)
    command += [f"+define+{define}" for define in defines]
    command += [f"-I{ROOT / include}" for include in includes]
    command += [str(path) for path in paths]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.build.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    binary = folder / name
    if result.returncode != 0 or not binary.exists():
        raise VerilateError(f"Verilator build of {top} failed, see {log}:\n{tail(result.stdout + result.stderr)}")
    return binary


def run(binary, plusargs=(), folder=None, log_name=None):
    """Run a Verilator binary with plusargs in folder; return its output.

    A non-zero exit or a $fatal is an error, with the end of the output.
    """
    binary = Path(binary)
    if not binary.exists():
        raise VerilateError(f"no binary at {binary}")
    folder = Path(folder) if folder else binary.parent
    arguments = [f"+{argument}" if not str(argument).startswith("+") else str(argument) for argument in plusargs]
    result = subprocess.run([str(binary.resolve()), *arguments], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if log_name:
        (folder / log_name).write_text(output)
    if result.returncode != 0:
        raise VerilateError(f"{binary.name} {' '.join(arguments)} exited with {result.returncode}:\n{tail(output)}")
    return output


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Build a Verilator binary and run it with plusargs.")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--define", action="append", default=[])
    parser.add_argument("--run", action="append", default=[], metavar="PLUSARG")
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    try:
        binary = build(args.folder, args.sources, args.top, defines=args.define)
        print(f"built {binary}")
        if args.run:
            print(run(binary, args.run), end="")
    except VerilateError as error:
        print(f"verilate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
