#!/usr/bin/env python3
# ----------------------------------------------------------------
# picture.py    small picture of the routed column_ctrl
# ----------------------------------------------------------------
"""picture.py WORK_DIR OUT.png: shrinks the flow's own picture of the final
layout for the datasheet. Needs Pillow."""

import sys
from pathlib import Path

from PIL import Image

FLOW_PICTURE = Path("reports/sky130hd/column_ctrl/base/final_all.webp.png")
SIZE = 480
COLOURS = 64


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source = Path(argv[1]) / FLOW_PICTURE
    if not source.is_file():
        print(f"picture: no flow picture at {source}", file=sys.stderr)
        return 1
    image = Image.open(source).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
    image.quantize(COLOURS).save(argv[2], optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
