import argparse
import re
import subprocess
import sys
from pathlib import Path

from cistack.datasheet.measure import DatasheetError

STYLE = Path(__file__).with_name("a4.yaml")
RST2PDF = Path(sys.executable).with_name("rst2pdf")
COMPLAINT = re.compile(r"^\[(ERROR|CRITICAL)\]|Missing image|Could not|Error", re.M)


def render(rst, pdf):
    """One datasheet page to an A4 PDF, its figures beside it in the page's folder."""
    rst, pdf = Path(rst), Path(pdf)
    if not rst.is_file():
        raise DatasheetError(f"{rst}: missing")
    pdf.parent.mkdir(parents=True, exist_ok=True)
    pdf.unlink(missing_ok=True)
    try:
        done = subprocess.run([str(RST2PDF), "--stylesheets", str(STYLE), "--output", str(pdf), str(rst)],
                              capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"rst2pdf can't render {rst} ({error})") from None
    said = done.stdout + done.stderr
    # rst2pdf returns 0 after a missing image or a broken table, so its messages are read as well
    if done.returncode != 0 or COMPLAINT.search(said) or not pdf.is_file():
        pdf.unlink(missing_ok=True)
        raise DatasheetError(f"rst2pdf failed on {rst}: {said.strip().splitlines()[-1] if said.strip() else done.returncode}")
    return pdf


def page_count(pdf):
    """Pages of a PDF, as pdfinfo reads them."""
    try:
        done = subprocess.run(["pdfinfo", str(pdf)], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"pdfinfo can't read {pdf} ({error})") from None
    found = re.search(r"^Pages:\s+(\d+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise DatasheetError(f"pdfinfo can't read {pdf}: {(done.stderr or done.stdout).strip()}")
    return int(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.datasheet.printed")
    parser.add_argument("pages", nargs="+", help="datasheet pages (.rst)")
    parser.add_argument("--out", default="build/pdf")
    options = parser.parse_args(argv)
    try:
        for rst in options.pages:
            pdf = render(rst, Path(options.out) / f"{Path(rst).stem}.pdf")
            print(f"{pdf}: {page_count(pdf)} page(s)")
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
