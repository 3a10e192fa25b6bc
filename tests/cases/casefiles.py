# Case file writers
from pathlib import Path


def wrdata_text(columns):
    """Lay out (name, values) columns as ngspice's wrdata writes them."""
    names = [name for name, _ in columns]
    lines = ["".join(f" {name:<22}" for name in names)]
    for row in zip(*(values for _, values in columns)):
        lines.append("".join(f"{value: .15e} " for value in row))
    return "\n".join(lines) + "\n"


def write_files(files, folder):
    for name, text in files.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
