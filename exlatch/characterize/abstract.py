from pathlib import Path


class LefError(ValueError):
    pass


def macro(path, cell):
    """Width and height (um) from the SIZE statement of a MACRO, and the words of its CLASS."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"LEF not found: {path}")
    inside, size, kind = False, None, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == cell
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[0] == "CLASS":
            if words[-1] != ";" or len(words) < 3:
                raise LefError(f"{path}, line {number}: CLASS of {cell} is not 'CLASS type ;'")
            kind = tuple(words[1:-1])
        elif inside and words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LefError(f"{path}, line {number}: SIZE of {cell} is not 'SIZE width BY height ;'")
            try:
                size = float(words[1]), float(words[3])
            except ValueError:
                raise LefError(f"{path}, line {number}: SIZE of {cell} is not two numbers") from None
            if size[0] <= 0 or size[1] <= 0:
                raise LefError(f"{path}, line {number}: SIZE of {cell} is not positive")
    if size is None:
        raise LefError(f"no SIZE of MACRO {cell} in {path}")
    if kind is None:
        raise LefError(f"no CLASS of MACRO {cell} in {path}")
    return size[0], size[1], kind


def lef_size(path, cell):
    width, height, _ = macro(path, cell)
    return width, height


def area(path, cell):
    width, height, _ = macro(path, cell)
    return width * height
