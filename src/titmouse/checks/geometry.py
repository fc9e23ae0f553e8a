"""Shared check geometry"""

import math

import klayout.db as db


def to_dbu(value, dbu):
    return int(round(value / dbu))


def length_text(value, dbu):
    """A length in database units written in um"""
    return f"{value * dbu:.3f}"


def counted(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def point_text(point, dbu):
    x = f"{point.x * dbu:.3f}".rstrip("0").rstrip(".")
    y = f"{point.y * dbu:.3f}".rstrip("0").rstrip(".")
    return f"({x}, {y})"


def box_text(box, dbu):
    return f"{point_text(box.p1, dbu)}-{point_text(box.p2, dbu)}"


def polygons(region):
    """Each merged polygon of a region as a region of its own"""
    return [db.Region(polygon) for polygon in region.each_merged()]


def p_wells(nbulay, nwell):
    """Isolated p-wells: the parts of nBuLay that no NWell covers"""
    return polygons(nbulay - nwell)


def largest(region):
    """The merged polygon of a region with the largest area, as a region"""
    parts = polygons(region)
    return max(parts, key=lambda part: (part.area(), -part.bbox().left, -part.bbox().bottom))


def disk(radius):
    """A polygon on a circle, with vertices close enough to stay within a database unit of it"""
    step = math.acos(max(-1.0, 1.0 - 0.5 / radius))
    count = max(8, math.ceil(2 * math.pi / step))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def swept(edge, radius):
    """An edge swept to both sides by a distance"""
    length = edge.length()
    nx = round(-edge.dy() * radius / length)
    ny = round(edge.dx() * radius / length)
    return db.Polygon([db.Point(edge.p1.x + nx, edge.p1.y + ny), db.Point(edge.p2.x + nx, edge.p2.y + ny),
                       db.Point(edge.p2.x - nx, edge.p2.y - ny), db.Point(edge.p1.x - nx, edge.p1.y - ny)])


def grow(region, radius):
    """Every point within a Euclidean distance of a region, with round corners"""
    if radius < 1:
        return region.dup()
    circle = disk(radius)
    result = region.dup()

    # sweep the edges and put a circle on every vertex
    for polygon in region.each_merged():
        for edge in polygon.each_edge():
            if edge.length() > 0:
                result.insert(swept(edge, radius))
            result.insert(circle.moved(edge.p1.x, edge.p1.y))
    result.merge()
    return result


def segment_distance(x, y, first, second):
    dx, dy = second.x - first.x, second.y - first.y
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(x - first.x, y - first.y)
    along = max(0.0, min(1.0, ((x - first.x) * dx + (y - first.y) * dy) / length))
    return math.hypot(x - first.x - along * dx, y - first.y - along * dy)


def distance(point, region):
    """Euclidean distance from a point to a merged region, zero inside it"""
    best = math.inf
    for polygon in region.each_merged():
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, segment_distance(point.x, point.y, edge.p1, edge.p2))
    return best
