Analysis
========

The VCO follows the band-limited negative-resistance oscillator of "A 0.5-V 3.6/5.2 GHz CMOS Multi-Band LC VCO for Ultra Low-Voltage Wireless Applications". Its equations (1) to (6) are kept in ``venro/analysis`` as sympy expressions derived from the circuits of Fig. 3b and Fig. 5, beside the forms printed in the paper. Every figure on this page is printed by ``.venv/bin/python -m venro.analysis``, run from the repository root, which exits with status 1 when a printed form differs from its derivation, the AC check misses its tolerance, or a tank exists at C1/C2 = 5 and w2/w1 = 1.5. The tests are ``tests/test_analysis.py`` and ``tests/test_analysis_ac.py``.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``active``
     - Za of Fig. 3b with and without Cb, the printed forms (1) to (5), ``window`` (wx and wp in rad/s) and ``za`` (Za at a frequency in Hz)
   * - ``tank``
     - Zt of Fig. 5, the printed form (6), ``resonances`` (both poles in Hz), ``bound`` and ``length_ratios`` for the existence of a tank with poles at w1 and k w1
   * - ``fig3b``
     - the ngspice AC check of (3) on ``benches/fig3b_ac.sp``
   * - ``values``
     - the checking of element values

Element values are given as keyword arguments, as a dict, or both, in SI units and under the names ``gm``, ``Cgs``, ``Cb``, ``Lg``, ``L1``, ``L2``, ``C1`` and ``C2``. A value that is missing, not a real number, not finite, zero or negative raises a ``ValueError`` that names the element, for example ``capacitance C1 must be positive, got -1e-12``. An unknown name, or a name given both in the dict and as a keyword, is refused in the same way.

Negative-resistance cell
------------------------

Fig. 3b is solved as a network of two nodes. A VCCS of value gm drives gm (Vg - Vs) from the AC-grounded drain into the source, Cgs joins gate and source, and Lg and Cb run from the gate to AC ground. A test current Is is injected into the source, and ``sympy.solve`` on the two node equations gives Za = Vs / Is:

.. math::

   Z_a(\omega) = \frac{1 - \omega^2 L_g (C_{gs} + C_b)}{(g_m + j\omega C_{gs})\,(1 - \omega^2 L_g C_b)}

Without Cb the same equations give

.. math::

   Z_a(\omega) = \frac{1 - \omega^2 L_g C_{gs}}{g_m + j\omega C_{gs}}

The real part of the derived Za with Cb is

.. math::

   \mathrm{Re}\,Z_a(\omega) = \frac{g_m \left(1 - \omega^2 L_g (C_{gs} + C_b)\right)}{(g_m^2 + \omega^2 C_{gs}^2)\,(1 - \omega^2 L_g C_b)}

It changes sign at the one positive zero of its numerator, wx = 1/sqrt(Lg (Cgs + Cb)), and at the one positive zero of its denominator, wp = 1/sqrt(Lg Cb), and it is negative between them. Without Cb the denominator has no real zero, and the real part changes sign only at wx = 1/sqrt(Lg Cgs). The code finds both frequencies by solving the numerator and the denominator for their positive roots of odd multiplicity.

Fourth-order tank
-----------------

Fig. 5 is L1 in parallel with C1 and with the series branch L2-C2. The node equations at the tank node and at the node between L2 and C2, solved for a test current It, give

.. math::

   Z_t(\omega) = \frac{j\omega L_1 (1 - \omega^2 L_2 C_2)}{1 - \omega^2 (L_1 C_1 + L_1 C_2 + L_2 C_2) + \omega^4 L_1 L_2 C_1 C_2}

The poles of Zt are the zeros of its denominator, a quadratic in w^2 that is solved exactly for each set of element values.

Agreement with the printed forms
--------------------------------

For each equation the derived form minus the printed form simplifies to zero. No printed equation differs from its derivation, so no difference is carried in the code. The printed denominator of (3) is the product in the derived form written out.

.. list-table::
   :header-rows: 1

   * - Equation
     - Quantity
     - Derived minus printed
   * - 1
     - Za without Cb
     - 0
   * - 2
     - wx without Cb, from the sign change of Re(Za)
     - 0
   * - 3
     - Za with Cb
     - 0
   * - 4
     - wx with Cb, from the zero of the numerator of Re(Za)
     - 0
   * - 5
     - wp, from the zero of the denominator of Re(Za)
     - 0
   * - 6
     - Zt
     - 0

AC check
--------

``benches/fig3b_ac.sp`` holds the circuit of Fig. 3b with ideal elements, a VCCS ``gdevice``, ``cgs``, ``lg`` and ``cb``, driven at the source by an AC current of 1 A, so that v(s) is Za. ``venro.analysis.fig3b`` copies the deck into a temporary run folder, writes the element values and the five frequencies into ``run.inc`` beside it, and runs ``ngspice -b`` with one thread. The AC analysis of this linear circuit is solved directly, and the results are printed with 17 digits. A missing ngspice, an error line, a missing or repeated figure, or a frequency other than the one asked for fails the check.

The element values are gm = 30 mS, Cgs = 600 fF, Lg = 8 nH and Cb = 500 fF, which put fx at 1.6966 GHz and fp at 2.5165 GHz. The frequencies lie below fx, between fx and fp, just below fp, just above fp and well above fp. The error is ``|ngspice - sympy| / |sympy|`` for the real and the imaginary parts apart, and the tolerance is 0.1 %.

.. list-table:: Za in ohm, printed by ``.venv/bin/python -m venro.analysis``
   :header-rows: 1

   * - f (GHz)
     - Re sympy
     - Re ngspice
     - Error
     - Im sympy
     - Im ngspice
     - Error
   * - 1.00
     - 25.43068013
     - 25.43068013
     - 0.0e+00
     - -3.19571352
     - -3.19571352
     - 1.4e-16
   * - 2.00
     - -33.16550369
     - -33.16550369
     - 1.5e-15
     - 8.33540022
     - 8.33540022
     - 1.7e-15
   * - 2.40
     - -338.28982606
     - -338.28982606
     - 3.9e-15
     - 102.02580790
     - 102.02580790
     - 2.0e-15
   * - 2.70
     - 303.01692066
     - 303.01692066
     - 3.9e-15
     - -102.81121904
     - -102.81121904
     - 3.7e-15
   * - 4.00
     - 79.45881618
     - 79.45881618
     - 0.0e+00
     - -39.94035731
     - -39.94035731
     - 5.3e-16

The largest error is 3.9e-15, the rounding of double precision. ``tests/test_analysis_ac.py`` applies two planted faults to copies of the deck, Cgs and Cb traded between their places and gm doubled. With either fault the check fails, with a largest error above 1 %.

Published tank
--------------

The tank of Section IV.A of the paper has L1 = 0.92 nH, L2 = 5.57 nH, C1 = 1.677 pF and C2 = 293 fF. The paper states that C1 and C2 were readjusted for the substrate capacitance of L2, so its poles from (6) are a comparison with the stated bands and not a check of them.

.. list-table:: Poles of Zt, printed by ``.venv/bin/python -m venro.analysis``
   :header-rows: 1

   * - Pole
     - From (6)
     - Stated band
     - Error
   * - 1
     - 3.2545 GHz
     - 3.6 GHz
     - -9.60 %
   * - 2
     - 4.9050 GHz
     - 5.2 GHz
     - -5.67 %

The tank has C1/C2 = 5.7235, L2/L1 = 6.0543 and a pole ratio of 1.5072, against 1.4444 for the stated bands. The bound below is 5.6196 at the tank's own pole ratio and 7.0708 at 1.4444, so no scaling of this tank places its poles at the ratio of 3.6 GHz to 5.2 GHz.

Existence bound
---------------

The denominator of (6) is a quadratic in u = w^2 whose roots are w1^2 and w2^2. Vieta's relations give their sum and product, and with w2 = k w1, x = C1/C2 and y = L2/L1 they leave a quadratic in y alone:

.. math::

   k^2 y^2 - \left((k^4 + 1)\,x - 2k^2\right) y + k^2 (x + 1)^2 = 0

Its discriminant factors as x (k^2 + 1)^2 ((k^2 - 1)^2 x - 4k^2), so a real y exists only when

.. math::

   \frac{C_1}{C_2} \ge \frac{4k^2}{(k^2 - 1)^2}

At the bound the sum and the product of the two roots are positive for every k > 1, so both roots are positive L2/L1 ratios. The derived bound minus 4 k^2 / (k^2 - 1)^2 simplifies to zero.

.. list-table:: Bound on C1/C2, printed by ``.venv/bin/python -m venro.analysis``
   :header-rows: 1

   * - w2/w1
     - Bound
   * - 1.5
     - 144/25 = 5.76
   * - 2.6/1.8 (and 5.2/3.6)
     - 13689/1936 = 7.0708

At C1/C2 = 5 and w2/w1 = 1.5 the quadratic has the roots 413/72 +- j 13 sqrt(95)/72, so no real positive L2/L1 exists. This is the empty solution set that Section IV.A of the paper reads from Fig. 6. The tests solve the quadratic exactly at one part in a million above and below the bound for k = 1.5 and k = 2.6/1.8, and find two positive roots above and none below.

Tests
-----

``.venv/bin/python -m pytest -q tests/test_analysis.py tests/test_analysis_ac.py`` runs the tests of this page. They hold hand calculations of wx and wp at Lg = 10 nH, Cgs = 0.6 pF and Cb = 0.4 pF (wx = 1e10 rad/s) and of the tank poles at L1 = L2 = 1 nH and C1 = C2 = 1 pF (3.1105 GHz and 8.1434 GHz), the sign of Re(Za) on both sides of wx and wp, the edges of the bound, the AC check with its planted faults, a run without ngspice, which fails, and garbled element values.
