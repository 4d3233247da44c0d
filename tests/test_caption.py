"""Run captions of the plots"""

import subprocess

import matplotlib
import pytest

from bulrush import caption

matplotlib.use("Agg")


def git(root, *arguments):
    return subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost", *arguments],
                          cwd=root, capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def tree(tmp_path):
    # Build a one-commit repository with a deck and a committed plot
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "eye.png").write_bytes(b"old")
    git(tmp_path, "add", "deck.sp", "doc/eye.png")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_names_its_commit(tree):
    print("clean tree against git rev-parse")
    head = git(tree, "rev-parse", "--short", "HEAD")
    assert len(head) >= 7
    assert caption.tree_commit(tree) == head
    assert caption.text(head, "tt", "schematic", tree) == \
        f"commit {head}, corner tt, from the schematic (transistor) simulation"
    assert caption.text(head, "ss", "model", tree) == f"commit {head}, corner ss, from the model"


def test_changed_file_is_uncommitted(tree):
    print("edited deck")
    head = caption.tree_commit(tree)
    (tree / "deck.sp").write_text("* deck\nR1 a 0 50\n.end\n")
    assert caption.tree_commit(tree) == caption.UNCOMMITTED
    assert caption.text(head, "tt", "model", tree) == "uncommitted tree, corner tt, from the model"


def test_new_file_is_uncommitted(tree):
    print("new source file beside the commit")
    (tree / "extra.py").write_text("print(1)\n")
    assert caption.tree_commit(tree) == caption.UNCOMMITTED


def test_plots_leave_the_tree_clean(tree):
    print("plots written by the same run")
    head = caption.tree_commit(tree)
    (tree / "doc" / "eye.png").write_bytes(b"new")
    (tree / "doc" / "margin.png").write_bytes(b"new")
    assert caption.tree_commit(tree) == head != caption.UNCOMMITTED


def test_commit_during_the_run_is_uncommitted(tree):
    print("commit made between the start of a run and its plot")
    started = caption.tree_commit(tree)
    (tree / "deck.sp").write_text("* deck\nC1 a 0 1p\n.end\n")
    git(tree, "commit", "-q", "-a", "-m", "second")
    now = caption.tree_commit(tree)
    assert now not in (started, caption.UNCOMMITTED)
    assert caption.text(started, "tt", "model", tree).startswith("uncommitted tree, ")
    assert caption.text(now, "tt", "model", tree).startswith(f"commit {now}, ")


def test_folder_outside_git_is_uncommitted(tmp_path):
    print("folder with no repository")
    assert caption.tree_commit(tmp_path) == caption.UNCOMMITTED
    assert caption.text("abc1234", "tt", "model", tmp_path).startswith("uncommitted tree, ")


def test_unknown_source_fails(tree):
    print("source that is neither model nor schematic")
    head = caption.tree_commit(tree)
    with pytest.raises(ValueError, match="layout"):
        caption.text(head, "tt", "layout", tree)


def test_caption_is_drawn(tmp_path):
    print("caption line in a figure")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots()
    caption.draw(figure, "commit abc1234, corner tt, from the model")
    assert [found.get_text() for found in figure.texts] == ["commit abc1234, corner tt, from the model"]
    figure.savefig(tmp_path / "plot.png")
    plt.close(figure)
    assert (tmp_path / "plot.png").stat().st_size > 1000
