import math
from xml.sax.saxutils import escape

import klayout.db as kdb

from cistack import drawing, tech


class FigureError(ValueError):
    pass


# LAYOUT STYLE
# (name, fill, fill opacity, outline only); colours follow the kit's KLayout layer properties
LAYERS = [
    ("NWell", "#268c6b", 0.15, False),
    ("Activ", "#00cc00", 0.35, False),
    ("pSD", "#b39b6f", 0, True),
    ("GatPoly", "#bf4026", 0.5, False),
    ("Cont", "#008b8b", 0.8, False),
    ("Metal1", "#39bfff", 0.4, False),
    ("prBoundary", "#9900e6", 0, True),
]

MARGIN = 0.2              # um around the drawn shapes
LEGEND_ENTRY = 80         # px
LEGEND_ROW = 18           # px
FONT = 'font-family="sans-serif"'

# TRANSFER STYLE
PLOT = 140                # px, side of one panel's axes
PANEL_LEFT, PANEL_RIGHT, PANEL_TOP, PANEL_BOTTOM = 46, 14, 26, 40
PER_ROW = 5
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f"]
DASHES = {"solid": None, "dashed": "5 3"}


def number(value, places=2):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def svg(width, height, body):
    head = (f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
            f'viewBox="0 0 {width} {height}">')
    return "\n".join([head, f'<rect width="{width}" height="{height}" fill="#ffffff"/>', *body, "</svg>", ""])


# LAYOUT

def gds_layer(name):
    return tech.outline_layer() if name == "prBoundary" else tech.layer(name)


def path_data(region, dbu):
    polygons = sorted(region.each(), key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right, str(p)))
    pieces = []
    for polygon in polygons:
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for loop in loops:
            points = " ".join(f"{number(p.x * dbu)},{number(p.y * dbu)}" for p in loop)
            pieces.append(f"M{points}Z")
    return "".join(pieces)


def read_cell(gds_path, cell):
    layout, top = drawing.read_cell(gds_path, cell, FigureError)
    top.flatten(-1, True)
    return layout, top


def pin_labels(layout, top):
    """One (name, x, y) per pin, at the lowest, then leftmost, of its Metal1 labels, in dbu."""
    index = layout.find_layer(*tech.text_layer("Metal1.pin"))
    found = {}
    if index is not None:
        for shape in top.each_shape(index):
            if shape.is_text():
                position = shape.text.position()
                found.setdefault(shape.text.string, []).append((position.y, position.x))
    return [(name, min(spots)[1], min(spots)[0]) for name, spots in sorted(found.items())]


def layout(gds_path, cell, width_px=240):
    """SVG of the cell's drawn layers with its pin labels, y up, width_px wide."""
    if not isinstance(width_px, int) or width_px < 2 * LEGEND_ENTRY:
        raise FigureError(f"width_px {width_px!r} is not a whole number of at least {2 * LEGEND_ENTRY} px")
    gds, top = read_cell(gds_path, cell)
    dbu = gds.dbu

    regions = []
    extent = kdb.Box()
    for name, *_ in LAYERS:
        index = gds.find_layer(*gds_layer(name))
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()
        regions.append(region)
        extent += region.bbox()
    labels = pin_labels(gds, top)
    for _, x, y in labels:
        extent += kdb.Point(x, y)
    if extent.empty():
        raise FigureError(f"{gds_path}: cell {cell} has no shapes on the drawn layers")

    # SCALE
    left = extent.left * dbu - MARGIN
    top_edge = extent.top * dbu + MARGIN
    scale = round(width_px / (extent.width() * dbu + 2 * MARGIN), 3)
    height_px = math.ceil((extent.height() * dbu + 2 * MARGIN) * scale)
    stroke = number(1 / scale, 4)

    body = [f'<g transform="matrix({number(scale, 3)} 0 0 {number(-scale, 3)} '
            f'{number(-left * scale)} {number(top_edge * scale)})" stroke-width="{stroke}" fill-rule="evenodd">']
    for (name, colour, opacity, outline), region in zip(LAYERS, regions):
        if region.is_empty():
            continue
        fill = 'fill="none"' if outline else f'fill="{colour}" fill-opacity="{number(opacity)}"'
        dash = f' stroke-dasharray="{number(4 / scale, 4)} {number(2 / scale, 4)}"' if outline else ""
        body.append(f'<path {fill} stroke="{colour}"{dash} d="{path_data(region, dbu)}"/>')
    body.append("</g>")

    # PIN LABELS
    body.append(f'<g {FONT} font-size="12" font-weight="bold" text-anchor="middle">')
    for name, x, y in labels:
        at = f'x="{number((x * dbu - left) * scale)}" y="{number((top_edge - y * dbu) * scale)}" dy="0.35em"'
        body.append(f'<text {at} fill="none" stroke="#ffffff" stroke-width="3">{escape(name)}</text>')
        body.append(f'<text {at} fill="#000000">{escape(name)}</text>')
    body.append("</g>")

    # LEGEND
    per_row = width_px // LEGEND_ENTRY
    rows = math.ceil(len(LAYERS) / per_row)
    body.append(f'<g {FONT} font-size="11">')
    for place, (name, colour, opacity, outline) in enumerate(LAYERS):
        x = 4 + (place % per_row) * LEGEND_ENTRY
        y = height_px + 6 + (place // per_row) * LEGEND_ROW
        fill = 'fill="none" stroke-dasharray="4 2"' if outline else f'fill="{colour}" fill-opacity="{number(opacity)}"'
        body.append(f'<rect x="{x}" y="{y}" width="12" height="12" {fill} stroke="{colour}"/>')
        body.append(f'<text x="{x + 16}" y="{y + 10}">{name}</text>')
    body.append("</g>")
    return svg(width_px, height_px + 8 + rows * LEGEND_ROW, body)


# TRANSFER CURVES

def checked_values(values, title, label, axis):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise FigureError(f"panel {title!r}, curve {label!r}: {axis} holds something that is not a number") from None
    if not all(math.isfinite(value) for value in numbers):
        raise FigureError(f"panel {title!r}, curve {label!r}: {axis} holds a value that is not finite")
    return numbers


def checked_panels(panels, vdd):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise FigureError(f"vdd {vdd!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise FigureError(f"vdd {vdd} is not a positive voltage")
    if not panels:
        raise FigureError("there are no panels to draw")
    checked = []
    for place, panel in enumerate(panels):
        try:
            title, curves = panel
        except (TypeError, ValueError):
            raise FigureError(f"panel {place} is not a (title, curves) pair") from None
        if not isinstance(title, str):
            raise FigureError(f"panel {place} has a title that is not text")
        if not curves:
            raise FigureError(f"panel {title!r} has no curves")
        lines = []
        for curve in curves:
            try:
                label, xs, ys, style = curve
            except (TypeError, ValueError):
                raise FigureError(f"panel {title!r}: a curve is not (label, xs, ys, style)") from None
            if style not in DASHES:
                raise FigureError(f"panel {title!r}, curve {label!r}: style {style!r} is neither solid nor dashed")
            xs = checked_values(xs, title, label, "xs")
            ys = checked_values(ys, title, label, "ys")
            if len(xs) != len(ys):
                raise FigureError(f"panel {title!r}, curve {label!r}: {len(xs)} xs but {len(ys)} ys")
            if len(xs) < 2:
                raise FigureError(f"panel {title!r}, curve {label!r}: {len(xs)} point, at least 2 are needed")
            lines.append((str(label), xs, ys, style))
        checked.append((title, lines))
    return checked, vdd


def transfer(panels, vdd):
    """SVG of output against input voltage, one panel per entry of panels, at most five to a row."""
    panels, vdd = checked_panels(panels, vdd)
    colours = {}
    entries = []
    for _, curves in panels:
        for label, _, _, style in curves:
            colours.setdefault(label, COLOURS[len(colours) % len(COLOURS)])
            if (label, style) not in entries:
                entries.append((label, style))

    panel_width = PANEL_LEFT + PLOT + PANEL_RIGHT
    panel_height = PANEL_TOP + PLOT + PANEL_BOTTOM
    columns = min(PER_ROW, len(panels))
    rows = math.ceil(len(panels) / PER_ROW)
    width = columns * panel_width

    def at(volts):
        return volts / vdd * PLOT

    # The clip reaches 2 px past the frame so that a curve on a rail is drawn at full width.
    body = [f'<defs><clipPath id="plot"><rect x="-2" y="-2" width="{PLOT + 4}" height="{PLOT + 4}"/></clipPath></defs>']
    ticks = [0.0, vdd / 2, vdd]
    for place, (title, curves) in enumerate(panels):
        x0 = (place % PER_ROW) * panel_width + PANEL_LEFT
        y0 = (place // PER_ROW) * panel_height + PANEL_TOP
        body.append(f'<g transform="translate({x0} {y0})">')
        body.append(f'<text x="{PLOT // 2}" y="-10" {FONT} font-size="12" text-anchor="middle">{escape(title)}</text>')
        body.append(f'<line x1="0" y1="{PLOT // 2}" x2="{PLOT}" y2="{PLOT // 2}" stroke="#bbbbbb" stroke-dasharray="2 2"/>')

        body.append('<g clip-path="url(#plot)" fill="none" stroke-width="1.5">')
        for label, xs, ys, style in curves:
            points = " ".join(f"{number(at(x))},{number(PLOT - at(y))}" for x, y in zip(xs, ys))
            dash = f' stroke-dasharray="{DASHES[style]}"' if DASHES[style] else ""
            body.append(f'<polyline stroke="{colours[label]}"{dash} points="{points}"/>')
        body.append("</g>")

        # AXES
        body.append(f'<rect width="{PLOT}" height="{PLOT}" fill="none" stroke="#000000"/>')
        body.append(f'<g {FONT} font-size="10" stroke="#000000">')
        for tick in ticks:
            position = number(at(tick))
            body.append(f'<line x1="{position}" y1="{PLOT}" x2="{position}" y2="{PLOT + 4}"/>')
            body.append(f'<line x1="-4" y1="{number(PLOT - at(tick))}" x2="0" y2="{number(PLOT - at(tick))}"/>')
        body.append("</g>")
        body.append(f'<g {FONT} font-size="10" fill="#000000">')
        for tick in ticks:
            body.append(f'<text x="{number(at(tick))}" y="{PLOT + 14}" text-anchor="middle">{number(tick)}</text>')
            body.append(f'<text x="-6" y="{number(PLOT - at(tick) + 3.5)}" text-anchor="end">{number(tick)}</text>')
        body.append(f'<text x="{PLOT // 2}" y="{PLOT + 30}" text-anchor="middle">input (V)</text>')
        body.append(f'<text transform="translate(-32 {PLOT // 2}) rotate(-90)" text-anchor="middle">output (V)</text>')
        body.append("</g>")
        body.append("</g>")

    # LEGEND
    legend_top = rows * panel_height + 4
    x, y = 8, legend_top
    body.append(f'<g {FONT} font-size="11">')
    for label, style in entries:
        span = 34 + 7 * len(label) + 18
        if x > 8 and x + span > width:
            x, y = 8, y + LEGEND_ROW
        dash = f' stroke-dasharray="{DASHES[style]}"' if DASHES[style] else ""
        body.append(f'<line x1="{x}" y1="{y + 6}" x2="{x + 28}" y2="{y + 6}" stroke="{colours[label]}" stroke-width="1.5"{dash}/>')
        body.append(f'<text x="{x + 34}" y="{y + 10}">{escape(label)}</text>')
        x += span
    body.append("</g>")
    return svg(width, y + LEGEND_ROW + 4, body)


# STACKED BARS
BAR = 14                  # px, width of one bar
BAR_GAP = 12              # px between the bars of two cells
BAR_PLOT = 180            # px, height of one panel's axes
BAR_LEFT, BAR_RIGHT, BAR_TOP, BAR_BOTTOM = 54, 12, 26, 64


def checked_bars(panels, parts):
    if not parts:
        raise FigureError("there are no parts to stack")
    if not panels:
        raise FigureError("there are no panels to draw")
    checked = []
    for place, panel in enumerate(panels):
        try:
            title, groups = panel
        except (TypeError, ValueError):
            raise FigureError(f"panel {place} is not a (title, groups) pair") from None
        if not groups:
            raise FigureError(f"panel {title!r} has no bars")
        found = []
        for group, bars in groups:
            if not bars:
                raise FigureError(f"panel {title!r}, {group!r} has no bars")
            for label, values, faint in bars:
                if set(values) != set(parts):
                    raise FigureError(f"panel {title!r}, bar {label!r}: parts {sorted(values)} are not {sorted(parts)}")
                checked_values(values.values(), title, label, "parts")
            found.append((group, bars))
        checked.append((title, found))
    return checked


def scale_ticks(low, high):
    """Round ticks that cover low to high, with zero among them."""
    span = max(high - low, 1e-12)
    raw = span / 4
    step = 10 ** math.floor(math.log10(raw))
    step = next(step * factor for factor in (1, 2, 5, 10) if step * factor >= raw)
    return [step * index for index in range(math.floor(low / step), math.ceil(high / step) + 1)]


def bars(panels, parts, colours, unit):
    """SVG of stacked bars, positive parts up from zero and negative ones down, one panel per entry of panels.

    panels holds (title, [(group, [(label, {part: value}, faint)])]); a faint bar is drawn lighter.
    """
    panels = checked_bars(panels, parts)
    widths = [BAR_LEFT + sum(len(bars) * BAR + BAR_GAP for _, bars in groups) + BAR_RIGHT for _, groups in panels]
    width = max(widths)
    panel_height = BAR_TOP + BAR_PLOT + BAR_BOTTOM
    body = []
    for place, (title, groups) in enumerate(panels):
        stacks = [[sum(value for value in values.values() if value > 0), sum(value for value in values.values() if value < 0)]
                  for _, bars in groups for _, values, _ in bars]
        ticks = scale_ticks(min(0.0, *(low for _, low in stacks)), max(0.0, *(high for high, _ in stacks)))
        bottom, top = ticks[0], ticks[-1]

        def at(value):
            return BAR_PLOT - (value - bottom) / (top - bottom) * BAR_PLOT

        y0 = place * panel_height + BAR_TOP
        body.append(f'<g transform="translate({BAR_LEFT} {y0})">')
        body.append(f'<text x="{(width - BAR_LEFT) // 2}" y="-10" {FONT} font-size="12" text-anchor="middle">{escape(title)}</text>')
        body.append(f'<g {FONT} font-size="10">')
        for tick in ticks:
            body.append(f'<line x1="-4" y1="{number(at(tick))}" x2="{width - BAR_LEFT - BAR_RIGHT}" y2="{number(at(tick))}" '
                        f'stroke="{"#000000" if tick == 0 else "#dddddd"}"/>')
            body.append(f'<text x="-6" y="{number(at(tick) + 3.5)}" text-anchor="end">{number(tick, 3)}</text>')
        body.append(f'<text transform="translate(-40 {BAR_PLOT // 2}) rotate(-90)" text-anchor="middle">{escape(unit)}</text>')
        body.append("</g>")
        x = BAR_GAP // 2
        for group, group_bars in groups:
            for label, values, faint in group_bars:
                up = down = 0.0
                opacity = ' fill-opacity="0.45"' if faint else ""
                for part in parts:
                    value = values[part]
                    start = up if value >= 0 else down
                    end = start + value
                    if value >= 0:
                        up = end
                    else:
                        down = end
                    high, low = at(max(start, end)), at(min(start, end))
                    if low - high > 0:
                        body.append(f'<rect x="{x}" y="{number(high)}" width="{BAR}" height="{number(low - high)}" '
                                    f'fill="{colours[part]}"{opacity}/>')
                body.append(f'<text transform="translate({x + BAR // 2 + 3} {BAR_PLOT + 6}) rotate(60)" {FONT} font-size="9">'
                            f'{escape(label)}</text>')
                x += BAR
            x += BAR_GAP
        body.append("</g>")

    # LEGEND
    y = len(panels) * panel_height + 4
    x = 8
    body.append(f'<g {FONT} font-size="11">')
    for part in parts:
        span = 20 + 7 * len(part) + 14
        if x > 8 and x + span > width:
            x, y = 8, y + LEGEND_ROW
        body.append(f'<rect x="{x}" y="{y}" width="12" height="12" fill="{colours[part]}"/>')
        body.append(f'<text x="{x + 18}" y="{y + 10}">{escape(part)}</text>')
        x += span
    body.append("</g>")
    return svg(width, y + LEGEND_ROW + 4, body)
