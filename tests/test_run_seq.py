#------------------------------------------------------------------------------
# test_run_seq.py  failure handling of the sequencer bench script
#------------------------------------------------------------------------------

import os
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

STUB = """`timescale 1us / 1ns
module wake_seq_tb #(parameter int N_INIT = 4, parameter int N_SETTLE = 5,
                    parameter int N_MODE = 70, parameter int N_EEG = 70);
    initial begin
{body}
        $finish;
    end
endmodule
"""


def run(tmp_path, body):
    bench = tmp_path / "stub_tb.sv"
    bench.write_text(STUB.format(body=body))
    environment = dict(os.environ, SEQ_BENCH=str(bench), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["sh", "tb/run_seq.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_line(tmp_path):
    result = run(tmp_path, '        $display("checks = 12");')
    assert result.returncode != 0
    assert "printed 0 'failures' lines" in result.stderr
    assert "failures =" not in result.stdout


def test_unparsed_line(tmp_path):
    result = run(tmp_path, '        $display("failures = none");\n'
                           '        $display("checks = 12");')
    assert result.returncode != 0
    assert "unparsed line 'failures = none'" in result.stderr


def test_compile_error(tmp_path):
    result = run(tmp_path, "        this is not verilog;")
    assert result.returncode != 0
    assert "compile of init4_settle5_mode70_eeg70 failed" in result.stderr
    assert "failures =" not in result.stdout
