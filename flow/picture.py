import sys
from pathlib import Path

from PIL import Image

LIMIT_BYTES = 100_000

source, target = Path(sys.argv[1]), Path(sys.argv[2])

image = Image.open(source).convert("RGB")
image = image.resize((550, 550), Image.LANCZOS)
image = image.quantize(colors=64)
image.save(target, optimize=True)

size = target.stat().st_size
if size > LIMIT_BYTES:
    sys.exit(f"{target} is {size} bytes, over {LIMIT_BYTES}")
print(f"{target}: {size} bytes from {source}")
