"""The kit's model files, read for the hand calculations."""

import os
from pathlib import Path

from medwell.checks.ron_compare import CompareError


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's model files cannot be read")
    return Path(root)


def read_text(path: Path) -> str:
    if not path.is_file():
        raise CompareError(f"{path} does not exist")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} cannot be read: {error}") from None
