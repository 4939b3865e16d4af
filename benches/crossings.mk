.PHONY: crossings

# Outside CI: each block's shortest bench at the four crossings (docs/crossings.md), two runs at once.
crossings: all benchdeps
	python3 benches/crossings.py -j 2 --out build/crossings
