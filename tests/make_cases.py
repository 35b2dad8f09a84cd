"""Generates the small broken wrdata files in tests/cases/. Run it from anywhere: python tests/make_cases.py"""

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
}


def main():
    folder = Path(__file__).resolve().parent / "cases"
    folder.mkdir(exist_ok=True)
    for name, text in CASES.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main()
