# ==========================================================================
# sweep_png.py  Plot of model SNDR against loop delay
# ==========================================================================
import json
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

WIDTH, HEIGHT = 480, 320
LEFT, RIGHT, TOP, BOTTOM = 40, 110, 16, 40
TAU_RANGE = (0.1, 0.55)
SNDR_RANGE = (40.0, 80.0)
COLOURS = {"typ": (31, 90, 180), "slow": (200, 50, 40), "fast": (40, 150, 60)}

# 3 x 5 glyphs, one string of rows each, drawn at twice the size
GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111",
    "3": "111001111001111", "4": "101101111001001", "5": "111100111001111",
    "6": "111100111101111", "7": "111001010010010", "8": "111101111101111",
    "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "a": "000011101101011", "b": "100111101101111",
    "d": "001111101101111", "f": "011100110100100", "l": "110010010010111",
    "m": "000111111101101", "n": "000110101101101", "o": "000111101101111",
    "p": "000111101111100", "s": "000011110011110", "t": "010111010010011",
    "u": "000101101101111", "w": "000101101111111", "y": "000101111001110",
    "B": "110101110101110", "D": "110101101101110", "N": "101111111111101",
    "R": "110101110101101", "S": "011100010001110", "T": "111010010010010",
}


def text(image, x, y, string, colour=(0, 0, 0), scale=2):
    for char in string:
        rows = GLYPHS[char]
        for k, bit in enumerate(rows):
            if bit == "1":
                cx, cy = x + (k % 3) * scale, y + (k // 3) * scale
                image[cy:cy + scale, cx:cx + scale] = colour
        x += 4 * scale


def line(image, x0, y0, x1, y1, colour, dashed=False, width=2):
    steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
    for k in range(steps):
        if dashed and (k // 6) % 2:
            continue
        x = int(round(x0 + (x1 - x0) * k / max(steps - 1, 1)))
        y = int(round(y0 + (y1 - y0) * k / max(steps - 1, 1)))
        image[y:y + width, x:x + width] = colour


def to_pixel(tau, sndr):
    fx = (tau - TAU_RANGE[0]) / (TAU_RANGE[1] - TAU_RANGE[0])
    fy = (min(max(sndr, SNDR_RANGE[0]), SNDR_RANGE[1]) - SNDR_RANGE[0]) / (SNDR_RANGE[1] - SNDR_RANGE[0])
    return LEFT + fx * (WIDTH - LEFT - RIGHT), HEIGHT - BOTTOM - fy * (HEIGHT - TOP - BOTTOM)


def write_png(path, image):
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(image.shape[0]))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body))

    header = struct.pack(">IIBBBBB", image.shape[1], image.shape[0], 8, 2, 0, 0, 0)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header)
                           + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def plot(data):
    image = np.full((HEIGHT, WIDTH, 3), 255, dtype=np.uint8)
    grey = (200, 200, 200)

    # axes and grid
    for sndr in range(40, 81, 10):
        _, y = to_pixel(TAU_RANGE[0], sndr)
        line(image, LEFT, y, WIDTH - RIGHT, y, grey, width=1)
        text(image, LEFT - 24, int(y) - 5, f"{sndr}")
    for tau in (0.1, 0.2, 0.3, 0.4, 0.5):
        x, _ = to_pixel(tau, SNDR_RANGE[0])
        line(image, x, TOP, x, HEIGHT - BOTTOM, grey, width=1)
        text(image, int(x) - 10, HEIGHT - BOTTOM + 6, f"{tau:.1f}")
    line(image, LEFT, TOP, LEFT, HEIGHT - BOTTOM, (0, 0, 0))
    line(image, LEFT, HEIGHT - BOTTOM, WIDTH - RIGHT, HEIGHT - BOTTOM, (0, 0, 0))
    text(image, WIDTH // 2 - 60, HEIGHT - 16, "tau d  Ts")
    text(image, LEFT + 6, 2, "SNDR  dB")

    # limit of the specification
    _, y = to_pixel(TAU_RANGE[0], 64.0)
    line(image, LEFT, y, WIDTH - RIGHT, y, (0, 0, 0), dashed=True, width=1)

    # curves and legend
    taus = data["taus"]
    for row, (corner, curves) in enumerate(data["tau"].items()):
        colour = COLOURS.get(corner, (0, 0, 0))
        for state, dashed in (("on", False), ("off", True)):
            points = [to_pixel(t, v) for t, v in zip(taus, curves[state]) if v is not None]
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                line(image, x0, y0, x1, y1, colour, dashed)
        ly = TOP + 8 + 40 * row
        text(image, WIDTH - RIGHT + 10, ly, corner, colour)
        line(image, WIDTH - RIGHT + 10, ly + 16, WIDTH - RIGHT + 34, ly + 16, colour)
        text(image, WIDTH - RIGHT + 40, ly + 12, "on", colour)
        line(image, WIDTH - RIGHT + 10, ly + 28, WIDTH - RIGHT + 34, ly + 28, colour, True)
        text(image, WIDTH - RIGHT + 40, ly + 24, "off", colour)
    return image


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: sweep_png.py DATA.json OUT.png", file=sys.stderr)
        return 1
    data = json.loads(Path(argv[0]).read_text())
    write_png(argv[1], plot(data))
    return 0


if __name__ == "__main__":
    sys.exit(main())
