import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pappixelcolumn import array_yield, model  # noqa: E402

CORNER = "ss_cold"
SAMPLES = 30
COLUMNS = 2500  # 20,000 pixels
SEED = 1


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: array_yield.py RUN_FOLDER (the output of a 30-sample signoff sim of the model bench)")
    folder = Path(sys.argv[1])
    files = sorted(folder.glob(f"spec/model/{CORNER}_sample_*/blocks.json"))
    if len(files) != SAMPLES:
        sys.exit(f"{folder} holds {len(files)} block figures files of {CORNER} samples, not {SAMPLES}")
    tables = [model.load(path) for path in files]
    columns = [model.load_column(path) for path in files]
    figures = array_yield.spread(tables, columns)
    result = array_yield.simulate_array(figures, COLUMNS, SEED)

    print(f"corner = {CORNER}")
    print(f"samples = {SAMPLES}")
    print(f"seed = {SEED}")
    print(f"columns = {COLUMNS}")
    print(f"pixels = {result.pixels}")
    print(f"share_in_gain_window = {result.in_gain_window:.6f}")
    print(f"share_in_col_range = {result.in_col_range:.6f}")
    print(f"share_in_both = {result.in_both:.6f}")
    print(f"share_of_columns_all_in = {result.columns_all_in:.6f}")
    print(f"lowest_gain_db = {result.lowest_gain_db:.3f}")
    print(f"highest_gain_db = {result.highest_gain_db:.3f}")
    for code, count in sorted(result.codes.items()):
        print(f"columns_at_code_{code} = {count}")


if __name__ == "__main__":
    main()
