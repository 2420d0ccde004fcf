def one_line_failure(bench, code, figures, stderr, *words):
    """A failed run of a bench: a non-zero exit, one line on stderr that names the bench and the cause, and
    no figure."""
    assert code != 0
    assert not figures
    lines = stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{bench}: "), stderr
    for word in words:
        assert word in lines[0], stderr
