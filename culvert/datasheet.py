"""The datasheet's generated parts, each between a begin and an end marker line."""

from pathlib import Path


def replace_marked(datasheet, begin, end, lines, error):
    """Replaces the text between the datasheet's two markers with lines; error is the exception to raise."""
    datasheet = Path(datasheet)
    text = datasheet.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise error(f"{datasheet}: needs one {begin!r} line and one {end!r} line after it")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    datasheet.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
