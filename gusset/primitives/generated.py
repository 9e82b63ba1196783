"""What a primitive generator returns"""

from dataclasses import dataclass, field

import klayout.db as db


class GeneratorError(ValueError):
    pass


@dataclass
class Generated:
    cell: object
    pins: dict = field(default_factory=dict)      # net -> (metal name, DBox) of its labelled pin
    units: dict = field(default_factory=dict)     # group -> list of DPoint unit centres, dummies under "X"
    rings: list = field(default_factory=list)     # guard_ring.Ring records
    inner: dict = field(default_factory=dict)     # inner net -> (metal name, DBox), not labelled
    buses: dict = field(default_factory=dict)     # port -> (metal name, DBox) of its whole bus, where longer than its pin

    def centroids(self):
        """Mean unit centre of every matched group."""
        return {group: db.DPoint(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
                for group, points in self.units.items() if group != "X"}

    def centre(self):
        """Centre of the array: the middle of the span of every unit, dummies included."""
        points = [point for group in self.units.values() for point in group]
        if not points:
            raise GeneratorError(f"{self.cell.name} has no units")
        xs = [point.x for point in points]
        ys = [point.y for point in points]
        return db.DPoint((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
