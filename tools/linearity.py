#!/usr/bin/env python3
import argparse
import sys

import numpy as np

CODES = 2048
OVERFLOW_CODE = 2047
HITS_PER_CODE = 256


def read_histogram(path):
    """Hits by code from lines of 'code hits'; codes absent from the file have no hits."""
    hits = np.zeros(CODES, dtype=np.int64)
    seen = set()
    with open(path) as source:
        for number, line in enumerate(source, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: 'code hits' wanted, got {line.strip()!r}")
            try:
                code, count = int(fields[0]), int(fields[1])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: not two integers: {line.strip()!r}") from error
            if not 0 <= code < CODES or count < 0:
                raise ValueError(f"{path}:{number}: code {code} or hits {count} out of range")
            if code in seen:
                raise ValueError(f"{path}:{number}: code {code} appears twice")
            seen.add(code)
            hits[code] = count
    return hits


def linearity(hits, vmin, vmax, span=None, hits_per_code=HITS_PER_CODE):
    """INL and DNL of the raw codes of the range vmin..vmax, from a histogram of inputs spread
    evenly over span (by default the range itself).

    Transition levels come from the cumulative hits, and the overflow code 2047 counts as a code. Only codes whose two transitions both lie in
    the range are judged, so the end codes, which the input span cuts, and stray hits beyond them
    take no part. The LSB and offset are those of the line through the first and last of those
    transitions.
    """
    low, high = span if span is not None else (vmin, vmax)
    hits = np.asarray(hits)
    if hits.ndim != 1 or hits.size != CODES:
        raise ValueError(f"a histogram of {CODES} codes is wanted, got shape {hits.shape}")
    if not np.issubdtype(hits.dtype, np.integer) or np.any(hits < 0):
        raise ValueError("hits must be counts of zero or more")
    if not vmax > vmin or low > vmin or high < vmax:
        raise ValueError(f"the range {vmin} to {vmax} must lie within the input span {low} to {high}")
    used = np.flatnonzero(hits)
    if used.size < 4:
        raise ValueError(f"only {used.size} codes were hit")
    first, last = used[0], used[-1]

    # Transition into code k, for k = first+1 .. last
    codes = np.arange(first + 1, last + 1)
    transition = low + (high - low) * np.cumsum(hits)[codes - 1] / hits.sum()

    # Codes of the range: both transitions within it
    lower, upper = transition[:-1], transition[1:]
    inside = np.flatnonzero((lower >= vmin) & (upper <= vmax))
    if inside.size < 3 or np.any(np.diff(inside) != 1):
        raise ValueError("the range holds fewer than three whole codes, or its codes are not contiguous")
    judged = codes[inside]
    edges = transition[inside[0]:inside[-1] + 2]

    lsb = (edges[-1] - edges[0]) / judged.size
    if lsb <= 0:
        raise ValueError("the transitions do not rise with the code")
    # An input that overflows reads code 2047 like any other, so a range that runs past the count
    # window shows the codes in between as missing.
    inner = hits[judged]
    mean_hits = inner[inner > 0].mean()
    if mean_hits < hits_per_code:
        raise ValueError(f"{mean_hits:.1f} hits a code on average, {hits_per_code} wanted")

    dnl = np.diff(edges) / lsb - 1
    inl = (edges[:-1] - edges[0]) / lsb - (judged - judged[0])
    return {
        "first": int(judged[0]),
        "last": int(judged[-1]),
        "lsb": float(lsb),
        "offset": float(edges[0]),
        "dnl": dnl,
        "inl": inl,
        "dnl_max": float(np.max(np.abs(dnl))),
        "inl_max": float(np.max(np.abs(inl))),
        "missing": int(np.count_nonzero(inner == 0)),
        "mean_hits": float(mean_hits),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="linearity.py", description="INL and DNL of a code histogram.")
    parser.add_argument("histogram", help="file of 'code hits' lines")
    parser.add_argument("--vmin", type=float, required=True)
    parser.add_argument("--vmax", type=float, required=True)
    parser.add_argument("--hits", type=int, default=HITS_PER_CODE, help="least mean hits a code")
    args = parser.parse_args(argv)
    try:
        result = linearity(read_histogram(args.histogram), args.vmin, args.vmax, hits_per_code=args.hits)
    except (OSError, ValueError) as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {result['inl_max']:.4g}")
    print(f"dnl_lsb = {result['dnl_max']:.4g}")
    print(f"missing_codes = {result['missing']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
