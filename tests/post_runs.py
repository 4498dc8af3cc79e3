import shutil


class PostRun:
    """A bench post-processor run on a waveform file that a test writes into tmp_path."""

    def __init__(self, module, names, vdd):
        self.module = module
        self.program = module.__name__
        self.names = names
        self.vdd = vdd

    # WAVEFORMS
    def override(self, rows, name, start, stop, share):
        column = self.names.index(name)
        for row in rows:
            if start <= row[0] < stop:
                row[column] = share * self.vdd
        return rows

    def write(self, folder, rows):
        lines = [" ".join(f"{name:>14}" for name in self.names)]
        lines += [" ".join(f"{value:14.7e}" for value in row) for row in rows]
        (folder / self.module.DATA).write_text("\n".join(lines) + "\n")

    # RUNS
    def run(self, tmp_path, capsys, rows):
        self.write(tmp_path, rows)
        status = self.module.main([self.program, str(tmp_path)])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return status, figures, captured

    def passes(self, tmp_path, capsys, rows):
        status, figures, captured = self.run(tmp_path, capsys, rows)
        assert status == 0, captured.err
        return figures

    def refused(self, tmp_path, capsys, rows, message):
        status, _, captured = self.run(tmp_path, capsys, rows)
        assert status == 1
        assert message in captured.err
        assert captured.out == ""

    def judged(self, tmp_path, capsys, rows, status, message):
        if status:
            self.refused(tmp_path, capsys, rows, message)
        else:
            self.passes(tmp_path, capsys, rows)

    # INPUTS THAT MUST FAIL
    def missing_file(self, tmp_path, capsys):
        assert self.module.main([self.program, str(tmp_path)]) == 1
        captured = capsys.readouterr()
        assert "cannot read" in captured.err
        assert captured.out == ""

    def no_run_folder(self, monkeypatch, capsys):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        assert self.module.main([self.program]) == 1
        captured = capsys.readouterr()
        assert "no run folder" in captured.err
        assert captured.out == ""

    def broken_file(self, tmp_path, capsys, case, message):
        shutil.copy(case, tmp_path / self.module.DATA)
        assert self.module.main([self.program, str(tmp_path)]) == 1
        captured = capsys.readouterr()
        assert message in captured.err
        assert captured.out == ""
