"""Generates the small broken wrdata files, the broken channel prints and the planted clock netlist in tests/cases/. Run it from anywhere: python tests/make_cases.py"""

from pathlib import Path

CASES = {
    "empty.txt": "",
    "header_only.txt": " time              source            output           \n",
    "garbled.txt": " time              source            output           \n"
                   " 0.0000000000e+00  1.0000000000e-03  2.0000000000e-03 \n"
                   " 1.0000000000e-12  1.00000#@!0e-03  2.0000000000e-03 \n"
                   " 2.0000000000e-12  1.0000000000e-03  2.0000000000e-03 \n",
    "short_row.txt": " time              source            output           \n"
                     " 0.0000000000e+00  1.0000000000e-03  2.0000000000e-03 \n"
                     " 1.0000000000e-12  1.0000000000e-03 \n"
                     " 2.0000000000e-12  1.0000000000e-03  2.0000000000e-03 \n",
    "nan.txt": " time              source            output           \n"
               " 0.0000000000e+00  1.0000000000e-03  2.0000000000e-03 \n"
               " 1.0000000000e-12  nan               2.0000000000e-03 \n"
               " 2.0000000000e-12  1.0000000000e-03  2.0000000000e-03 \n",
    # Prints of a deck's channel, fc and Lg: one cut short before Lg, one with a garbled number
    "channel_short.txt": "channel = 1.0000000000e+00\n"
                         "fc = 3.4944000000e+09\n",
    "channel_garbled.txt": "channel = 1.0000000000e+00\n"
                           "fc = 3.4944000000e+09\n"
                           "lg_ohms = 9.88#@!1832318e+00\n"
                           "lg_henry = 4.5000000000e-09\n",
    # A figures file of the kick sweep cut off in its first row
    "kick_figures_garbled.json": '{"corner": "tt", "kind": "wake", "figures": {"netlist_ch1_settled_gain_ns": 3.0',
    # A clock buffer ahead of the clock gate, as clock-tree synthesis could place it
    "clk_buffer.v": "module sagpulse_seq (clk, rst_n, en, core_en);\n"
                    " input clk;\n"
                    " input rst_n;\n"
                    " input en;\n"
                    " output core_en;\n"
                    " wire clknet_0_clk;\n"
                    " wire gclk;\n"
                    "\n"
                    " sg13g2_buf_2 clkbuf_0_clk (.A(clk),\n"
                    "    .X(clknet_0_clk));\n"
                    " sg13g2_lgcp_1 clock_gate (.GATE(en),\n"
                    "    .CLK(clknet_0_clk),\n"
                    "    .GCLK(gclk));\n"
                    " sg13g2_dfrbpq_1 \\core_en$_DFF_PN0_  (.RESET_B(rst_n),\n"
                    "    .D(en),\n"
                    "    .Q(core_en),\n"
                    "    .CLK(gclk));\n"
                    "endmodule\n",
    # Window starts of an average power deck with a garbled number
    "windows_garbled.txt": "symbol = 1.0256384000e-06\n"
                           "window = 3.2051200000e-08\n"
                           "start_1 = 2.3938144000e-06\n"
                           "start_2 = 2.90#@!36000e-06\n"
                           "start_3 = 3.6438112000e-06\n"
                           "start_4 = 4.1566304000e-06\n"
                           "start_5 = 4.4450912000e-06\n",
    # A record of the sequencer's vddd current cut off in its table
    "sequencer_current_garbled.toml": 'command = "signoff sim signoff/sagpulse.toml power standby --corner tt"\n'
                                      'commit = "abc1234"\n'
                                      '[tt\n'
                                      'power_vddd_ua = 1.5\n',
}


def main():
    folder = Path(__file__).resolve().parent / "cases"
    folder.mkdir(exist_ok=True)
    for name, text in CASES.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
