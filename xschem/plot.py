"""Turns xschem's SVG of the OTA's schematic into doc/ota_schematic.png: `make schematic-plot`.

xschem draws the picture itself, in batch (`xschem print svg`, light colour scheme); this script
only rasterises that SVG with the system's librsvg and cairo (through ctypes, as xschem's own PNG
export needs an X server), reduces it to the drawing's few colours with their anti-aliasing
steps, so that the PNG stays small, and writes it with a text chunk that says what made it.
Usage: $PYTHON_EXE xschem/plot.py build/schematic/ota.svg doc/ota_schematic.png
"""
import ctypes
import re
import struct
import sys
import zlib

import numpy as np

SCALE = 1.6  # pixels per SVG pixel: the kit symbols' 0.2 text stays legible
NOTE = (b"Description\0OTA schematic: xschem/ota.sch, drawn by xschem in batch (xschem print svg) "
        b"and rasterised by xschem/plot.py (make schematic-plot)")


def fail(message):
    sys.exit(f"plot.py: {message}")


class GError(ctypes.Structure):
    _fields_ = [("domain", ctypes.c_uint32), ("code", ctypes.c_int), ("message", ctypes.c_char_p)]


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double),
                ("width", ctypes.c_double), ("height", ctypes.c_double)]


def render(svg):
    """The SVG drawn on white at SCALE: an array of rows of (red, green, blue) bytes."""
    try:
        rsvg = ctypes.CDLL("librsvg-2.so.2")
        cairo = ctypes.CDLL("libcairo.so.2")
    except OSError as error:
        fail(f"librsvg or cairo is missing: {error}")
    rsvg.rsvg_handle_new_from_file.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_file.argtypes = [ctypes.c_char_p, ctypes.POINTER(ctypes.POINTER(GError))]
    rsvg.rsvg_handle_get_intrinsic_size_in_pixels.restype = ctypes.c_int
    rsvg.rsvg_handle_get_intrinsic_size_in_pixels.argtypes = [
        ctypes.c_void_p, ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_double)]
    rsvg.rsvg_handle_render_document.restype = ctypes.c_int
    rsvg.rsvg_handle_render_document.argtypes = [
        ctypes.c_void_p, ctypes.c_void_p, ctypes.POINTER(Rectangle), ctypes.POINTER(ctypes.POINTER(GError))]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_image_surface_create.argtypes = [ctypes.c_int, ctypes.c_int, ctypes.c_int]
    cairo.cairo_surface_status.argtypes = [ctypes.c_void_p]
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_set_source_rgb.argtypes = [ctypes.c_void_p, ctypes.c_double, ctypes.c_double, ctypes.c_double]
    cairo.cairo_paint.argtypes = [ctypes.c_void_p]
    cairo.cairo_surface_flush.argtypes = [ctypes.c_void_p]
    cairo.cairo_image_surface_get_data.restype = ctypes.POINTER(ctypes.c_ubyte)
    cairo.cairo_image_surface_get_data.argtypes = [ctypes.c_void_p]
    cairo.cairo_image_surface_get_stride.argtypes = [ctypes.c_void_p]

    error = ctypes.POINTER(GError)()
    handle = rsvg.rsvg_handle_new_from_file(svg.encode(), ctypes.byref(error))
    if not handle:
        fail(f"librsvg cannot read {svg}: {error.contents.message.decode() if error else 'no reason given'}")
    width, height = ctypes.c_double(), ctypes.c_double()
    if not rsvg.rsvg_handle_get_intrinsic_size_in_pixels(handle, ctypes.byref(width), ctypes.byref(height)):
        fail(f"{svg} gives no size in pixels")
    columns, rows = int(round(width.value * SCALE)), int(round(height.value * SCALE))
    surface = cairo.cairo_image_surface_create(1, columns, rows)  # CAIRO_FORMAT_RGB24
    if cairo.cairo_surface_status(surface) != 0:
        fail(f"cairo cannot make a {columns} x {rows} picture")
    context = cairo.cairo_create(surface)
    cairo.cairo_set_source_rgb(context, 1.0, 1.0, 1.0)
    cairo.cairo_paint(context)
    viewport = Rectangle(0, 0, columns, rows)
    if not rsvg.rsvg_handle_render_document(handle, context, ctypes.byref(viewport), ctypes.byref(error)):
        fail(f"librsvg cannot draw {svg}: {error.contents.message.decode() if error else 'no reason given'}")
    cairo.cairo_surface_flush(surface)
    stride = cairo.cairo_image_surface_get_stride(surface)
    data = np.ctypeslib.as_array(cairo.cairo_image_surface_get_data(surface), shape=(rows * stride,))
    pixels = data.reshape(rows, stride // 4, 4)[:, :columns, :]
    return pixels[:, :, 2::-1].copy()  # memory order blue, green, red, unused


def palette_of(svg):
    """The colours the drawing uses (its layers' styles and its texts' fills) on white, each
    with three anti-aliasing steps towards white."""
    text = open(svg).read()
    styles = dict(re.findall(r"\.(l\d+)\{\s*fill: #([0-9a-fA-F]{6})", text))
    codes = {styles[layer] for layer in re.findall(r'class="(l\d+)"', text) if layer in styles}
    codes |= set(re.findall(r'(?:fill|stroke)="#([0-9a-fA-F]{6})"', text))
    if len(codes) < 2:
        fail(f"{svg} has no drawing colours")
    colours = {(255, 255, 255)}
    for code in codes:
        colours.add(tuple(int(code[i:i + 2], 16) for i in (0, 2, 4)))
    steps = set()
    for colour in colours:
        for share in (1.0, 0.75, 0.5, 0.25):
            steps.add(tuple(round(share * c + (1 - share) * 255) for c in colour))
    if len(steps) > 256:
        fail(f"{len(steps)} colours do not fit a PNG palette")
    return np.array(sorted(steps), dtype=np.int32)


def quantise(pixels, palette):
    """Each pixel's index in the palette: its nearest colour."""
    indices = np.empty(pixels.shape[:2], dtype=np.uint8)
    for start in range(0, pixels.shape[0], 8):
        block = pixels[start:start + 8].astype(np.int32)
        distance = sum((block[:, :, None, c] - palette[None, None, :, c]) ** 2 for c in range(3))
        indices[start:start + 8] = distance.argmin(axis=2)
    return indices


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF)


def write_png(path, indices, palette):
    rows, columns = indices.shape
    raw = np.zeros((rows, columns + 1), dtype=np.uint8)  # filter byte 0 on every row
    raw[:, 1:] = indices
    png = (b"\x89PNG\r\n\x1a\n"
           + chunk(b"IHDR", struct.pack(">IIBBBBB", columns, rows, 8, 3, 0, 0, 0))
           + chunk(b"tEXt", NOTE)
           + chunk(b"PLTE", palette.astype(np.uint8).tobytes())
           + chunk(b"IDAT", zlib.compress(raw.tobytes(), 9))
           + chunk(b"IEND", b""))
    with open(path, "wb") as handle:
        handle.write(png)


if len(sys.argv) != 3:
    fail("usage: plot.py SVG PNG")
svg, png = sys.argv[1], sys.argv[2]
pixels = render(svg)
palette = palette_of(svg)
write_png(png, quantise(pixels, palette), palette)
print(f"{png}: {pixels.shape[1]} x {pixels.shape[0]} pixels, {len(palette)} colours")
