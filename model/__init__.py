"""Plarx loop model: filter synthesis (filter.py), the linear loop (loop.py), the loop edge by edge
(edge.py), jitter by its standard-deviation definitions (stats.py) and relock after standby (relock.py).

Each function gives in its docstring the equation it implements and its source, mostly "Top-down design
methodology for a 2 ps rms jitter at 2.56 GHz of an analog PLL based on ring and LC tank oscillators"
(cited as "the top-down PLL method" or "the method") and, for the noise transfer, "Jitter optimization
of self-biased PLL" (thesis chapter 3, cited as "the self-biased PLL chapter").
"""
