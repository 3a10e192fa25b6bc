# Shared test helpers
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load_generator(group):
    """Load tests/cases/GROUP/make_cases.py as a module."""
    path = ROOT / "tests" / "cases" / group / "make_cases.py"
    spec = importlib.util.spec_from_file_location(f"make_{group}_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(module, bench, environment, *arguments):
    """Run a post as signoff runs it, and return its exit code and figures.

    A bench of None runs the post with no bench argument, as a configuration
    whose bench has a post of its own calls it.
    """
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    command = [sys.executable, "-m", module, *([bench] if bench else []), *arguments]
    result = subprocess.run(command, cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            raise AssertionError(f"unexpected stdout line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def check_generated(generator, folder, scratch):
    """Fail unless the generator writes exactly the committed files of folder."""
    generator.write_cases(scratch)
    generated = {path.relative_to(scratch) for path in scratch.rglob("*") if path.is_file()}
    committed = {path.relative_to(folder) for path in folder.rglob("*")
                 if path.is_file() and path.name != "make_cases.py" and "__pycache__" not in path.parts}
    if generated != committed:
        raise AssertionError(f"generated and committed files differ: {sorted(generated ^ committed)}")
    for path in sorted(generated):
        if (scratch / path).read_bytes() != (folder / path).read_bytes():
            raise AssertionError(f"{path} is stale")
