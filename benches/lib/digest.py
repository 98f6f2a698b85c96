"""SHA-256 of the circuits that the model's parameter files are measured from."""
import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def circuits_digest(folder=ROOT / "circuits"):
    """Over every *.spice in folder, in order of name: the name, a NUL, the text, a NUL."""
    files = sorted(Path(folder).glob("*.spice"), key=lambda path: path.name)
    if not files:
        raise FileNotFoundError(f"no .spice file in {folder}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()
