# SPICE numbers
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    """A SPICE number with an optional scale suffix, such as 2.5u or 1meg; ValueError otherwise."""
    lowered = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SCALES[suffix]
    return float(lowered)


def value(text, line, error):
    """A SPICE number, or the given error naming the line it came from."""
    try:
        return number(text)
    except ValueError:
        raise error(f"unparsed value in '{line}'") from None


class Nodes:
    """Nodes merged into groups, each named by the node that the keep key ranks first."""

    def __init__(self, keep=lambda node: node):
        self.parent = {}
        self.keep = keep

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            kept, lost = sorted((first, second), key=self.keep)
            self.parent[lost] = kept
