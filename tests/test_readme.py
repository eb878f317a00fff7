import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMIT = re.compile(r"\b[0-9a-f]{7}\b")
RUN = re.compile(r"\bmake [a-z_-]+|CI run|signoff (sim|run)")


def readme():
    return (ROOT / "README.md").read_text()


def datasheet_figures():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    for match in re.finditer(r"^\.\. figure:: (\S+)\n\n((?:   .*\n)+)", text, re.M):
        yield match.group(1), " ".join(match.group(2).split())


def test_the_design_and_results_come_before_ports_and_registers():
    headings = re.findall(r"^## (.+)$", readme(), re.M)
    assert headings[:3] == ["Block diagram", "Results", "Ports and registers"]


def test_every_readme_plot_names_its_run_and_commit():
    plots = re.findall(r"!\[([^\]]*)\]\((doc/[^)]+\.png)\)", readme())
    assert plots
    for caption, path in plots:
        assert (ROOT / path).is_file(), path
        assert COMMIT.search(caption) and RUN.search(caption), caption


def test_every_datasheet_figure_names_its_run_and_commit():
    figures = list(datasheet_figures())
    assert figures
    for path, caption in figures:
        assert (ROOT / "doc" / path).is_file(), path
        assert COMMIT.search(caption) and RUN.search(caption), (path, caption)


def test_every_committed_plot_is_shown():
    shown = {pathlib.Path(path).name for _, path in re.findall(r"!\[([^\]]*)\]\((doc/[^)]+\.png)\)", readme())}
    shown |= {path for path, _ in datasheet_figures()}
    assert {path.name for path in (ROOT / "doc").glob("*.png")} <= shown
