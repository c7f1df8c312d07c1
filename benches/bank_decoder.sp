bank_decoder: one-hot rows, settling and event charge of the bank's row decoder
* ============================================================================
* bank_decoder.sp    bank row decoder through every address
* ============================================================================

* The decoder runs alone with its trunk buffers and row loads, one address
* after another. Each step adds 9 to the address, so every change moves both
* the A[2:0] line and the group line. A step is a write compressed to 4 ns.
* The address changes as the enables fall from the step before, as WSEN does
* between back-to-back writes, and the three enables rise 2.5 ns later, where
* WSEN rises in the middle of P0. The controller drops RWLEN and WWLEN a
* phase before the address changes, so the check is stricter for RWL and WWL
* than the access sequence.

.include cells/nosdl_decoder64.spice

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VBENCH  vbench  0 {vdd}
VTRUNK  vtrunk  0 {vdd}
VDEC    vdec    0 {vdd}
VREP    vrep    0 {vdd}

* ----------------------------------------------------------------------------
* Address and enables
* ----------------------------------------------------------------------------

* Step k starts at 1 ns + 4 ns k on address 9k mod 64, from address 55 with
* the enables up. The address returns to 0 at 257 ns. From 261 ns the events
* of the budget follow in windows of 3 ns, each 0.2 ns into its window: idle,
* 0 to 3, RWLEN, WWLEN, WSEN, 3 to 59, RWLEN, WWLEN, WSEN, 59 to 58, 58 to 61
* and 61 to 53.
VA0    a0_src    0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  5n 0  5.05n {vdd}  9n {vdd}
+ 9.05n 0  13n 0  13.05n {vdd}  17n {vdd}  17.05n 0  21n 0
+ 21.05n {vdd}  25n {vdd}  25.05n 0  29n 0  29.05n {vdd}  33n {vdd}
+ 33.05n 0  37n 0  37.05n {vdd}  41n {vdd}  41.05n 0  45n 0
+ 45.05n {vdd}  49n {vdd}  49.05n 0  53n 0  53.05n {vdd}  57n {vdd}
+ 57.05n 0  61n 0  61.05n {vdd}  65n {vdd}  65.05n 0  69n 0
+ 69.05n {vdd}  73n {vdd}  73.05n 0  77n 0  77.05n {vdd}  81n {vdd}
+ 81.05n 0  85n 0  85.05n {vdd}  89n {vdd}  89.05n 0  93n 0
+ 93.05n {vdd}  97n {vdd}  97.05n 0  101n 0  101.05n {vdd}  105n {vdd}
+ 105.05n 0  109n 0  109.05n {vdd}  113n {vdd}  113.05n 0  117n 0
+ 117.05n {vdd}  121n {vdd}  121.05n 0  125n 0  125.05n {vdd}  129n {vdd}
+ 129.05n 0  133n 0  133.05n {vdd}  137n {vdd}  137.05n 0  141n 0
+ 141.05n {vdd}  145n {vdd}  145.05n 0  149n 0  149.05n {vdd}  153n {vdd}
+ 153.05n 0  157n 0  157.05n {vdd}  161n {vdd}  161.05n 0  165n 0
+ 165.05n {vdd}  169n {vdd}  169.05n 0  173n 0  173.05n {vdd}  177n {vdd}
+ 177.05n 0  181n 0  181.05n {vdd}  185n {vdd}  185.05n 0  189n 0
+ 189.05n {vdd}  193n {vdd}  193.05n 0  197n 0  197.05n {vdd}  201n {vdd}
+ 201.05n 0  205n 0  205.05n {vdd}  209n {vdd}  209.05n 0  213n 0
+ 213.05n {vdd}  217n {vdd}  217.05n 0  221n 0  221.05n {vdd}  225n {vdd}
+ 225.05n 0  229n 0  229.05n {vdd}  233n {vdd}  233.05n 0  237n 0
+ 237.05n {vdd}  241n {vdd}  241.05n 0  245n 0  245.05n {vdd}  249n {vdd}
+ 249.05n 0  253n 0  253.05n {vdd}  257n {vdd}  257.05n 0  264.2n 0
+ 264.25n {vdd}  288.2n {vdd}  288.25n 0  291.2n 0  291.25n {vdd})
VA1    a1_src    0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  9n 0  9.05n {vdd}  17n {vdd}
+ 17.05n 0  25n 0  25.05n {vdd}  33n {vdd}  33.05n 0  41n 0
+ 41.05n {vdd}  49n {vdd}  49.05n 0  57n 0  57.05n {vdd}  65n {vdd}
+ 65.05n 0  73n 0  73.05n {vdd}  81n {vdd}  81.05n 0  89n 0
+ 89.05n {vdd}  97n {vdd}  97.05n 0  105n 0  105.05n {vdd}  113n {vdd}
+ 113.05n 0  121n 0  121.05n {vdd}  129n {vdd}  129.05n 0  137n 0
+ 137.05n {vdd}  145n {vdd}  145.05n 0  153n 0  153.05n {vdd}  161n {vdd}
+ 161.05n 0  169n 0  169.05n {vdd}  177n {vdd}  177.05n 0  185n 0
+ 185.05n {vdd}  193n {vdd}  193.05n 0  201n 0  201.05n {vdd}  209n {vdd}
+ 209.05n 0  217n 0  217.05n {vdd}  225n {vdd}  225.05n 0  233n 0
+ 233.05n {vdd}  241n {vdd}  241.05n 0  249n 0  249.05n {vdd}  257n {vdd}
+ 257.05n 0  264.2n 0  264.25n {vdd}  291.2n {vdd}  291.25n 0)
VA2    a2_src    0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  17n 0  17.05n {vdd}  33n {vdd}
+ 33.05n 0  49n 0  49.05n {vdd}  65n {vdd}  65.05n 0  81n 0
+ 81.05n {vdd}  97n {vdd}  97.05n 0  113n 0  113.05n {vdd}  129n {vdd}
+ 129.05n 0  145n 0  145.05n {vdd}  161n {vdd}  161.05n 0  177n 0
+ 177.05n {vdd}  193n {vdd}  193.05n 0  209n 0  209.05n {vdd}  225n {vdd}
+ 225.05n 0  241n 0  241.05n {vdd}  257n {vdd}  257.05n 0  291.2n 0
+ 291.25n {vdd})
VA3    a3_src    0 pwl(
+ 0n 0  5n 0  5.05n {vdd}  9n {vdd}  9.05n 0  13n 0
+ 13.05n {vdd}  17n {vdd}  17.05n 0  21n 0  21.05n {vdd}  25n {vdd}
+ 25.05n 0  29n 0  29.05n {vdd}  37n {vdd}  37.05n 0  41n 0
+ 41.05n {vdd}  45n {vdd}  45.05n 0  49n 0  49.05n {vdd}  53n {vdd}
+ 53.05n 0  57n 0  57.05n {vdd}  61n {vdd}  61.05n 0  69n 0
+ 69.05n {vdd}  73n {vdd}  73.05n 0  77n 0  77.05n {vdd}  81n {vdd}
+ 81.05n 0  85n 0  85.05n {vdd}  89n {vdd}  89.05n 0  93n 0
+ 93.05n {vdd}  101n {vdd}  101.05n 0  105n 0  105.05n {vdd}  109n {vdd}
+ 109.05n 0  113n 0  113.05n {vdd}  117n {vdd}  117.05n 0  121n 0
+ 121.05n {vdd}  125n {vdd}  125.05n 0  133n 0  133.05n {vdd}  137n {vdd}
+ 137.05n 0  141n 0  141.05n {vdd}  145n {vdd}  145.05n 0  149n 0
+ 149.05n {vdd}  153n {vdd}  153.05n 0  157n 0  157.05n {vdd}  165n {vdd}
+ 165.05n 0  169n 0  169.05n {vdd}  173n {vdd}  173.05n 0  177n 0
+ 177.05n {vdd}  181n {vdd}  181.05n 0  185n 0  185.05n {vdd}  189n {vdd}
+ 189.05n 0  197n 0  197.05n {vdd}  201n {vdd}  201.05n 0  205n 0
+ 205.05n {vdd}  209n {vdd}  209.05n 0  213n 0  213.05n {vdd}  217n {vdd}
+ 217.05n 0  221n 0  221.05n {vdd}  229n {vdd}  229.05n 0  233n 0
+ 233.05n {vdd}  237n {vdd}  237.05n 0  241n 0  241.05n {vdd}  245n {vdd}
+ 245.05n 0  249n 0  249.05n {vdd}  253n {vdd}  253.05n 0  276.2n 0
+ 276.25n {vdd}  294.2n {vdd}  294.25n 0)
VA4    a4_src    0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  9n 0  9.05n {vdd}  17n {vdd}
+ 17.05n 0  25n 0  25.05n {vdd}  33n {vdd}  33.05n 0  37n 0
+ 37.05n {vdd}  45n {vdd}  45.05n 0  53n 0  53.05n {vdd}  61n {vdd}
+ 61.05n 0  65n 0  65.05n {vdd}  73n {vdd}  73.05n 0  81n 0
+ 81.05n {vdd}  89n {vdd}  89.05n 0  97n 0  97.05n {vdd}  101n {vdd}
+ 101.05n 0  109n 0  109.05n {vdd}  117n {vdd}  117.05n 0  125n 0
+ 125.05n {vdd}  129n {vdd}  129.05n 0  137n 0  137.05n {vdd}  145n {vdd}
+ 145.05n 0  153n 0  153.05n {vdd}  161n {vdd}  161.05n 0  165n 0
+ 165.05n {vdd}  173n {vdd}  173.05n 0  181n 0  181.05n {vdd}  189n {vdd}
+ 189.05n 0  193n 0  193.05n {vdd}  201n {vdd}  201.05n 0  209n 0
+ 209.05n {vdd}  217n {vdd}  217.05n 0  225n 0  225.05n {vdd}  229n {vdd}
+ 229.05n 0  237n 0  237.05n {vdd}  245n {vdd}  245.05n 0  253n 0
+ 253.05n {vdd}  257n {vdd}  257.05n 0  276.2n 0  276.25n {vdd})
VA5    a5_src    0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  17n 0  17.05n {vdd}  33n {vdd}
+ 33.05n 0  45n 0  45.05n {vdd}  61n {vdd}  61.05n 0  73n 0
+ 73.05n {vdd}  89n {vdd}  89.05n 0  101n 0  101.05n {vdd}  117n {vdd}
+ 117.05n 0  129n 0  129.05n {vdd}  145n {vdd}  145.05n 0  161n 0
+ 161.05n {vdd}  173n {vdd}  173.05n 0  189n 0  189.05n {vdd}  201n {vdd}
+ 201.05n 0  217n 0  217.05n {vdd}  229n {vdd}  229.05n 0  245n 0
+ 245.05n {vdd}  257n {vdd}  257.05n 0  276.2n 0  276.25n {vdd})
VRWLEN  rwlen_src 0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  3.5n 0  3.55n {vdd}  5n {vdd}
+ 5.05n 0  7.5n 0  7.55n {vdd}  9n {vdd}  9.05n 0  11.5n 0
+ 11.55n {vdd}  13n {vdd}  13.05n 0  15.5n 0  15.55n {vdd}  17n {vdd}
+ 17.05n 0  19.5n 0  19.55n {vdd}  21n {vdd}  21.05n 0  23.5n 0
+ 23.55n {vdd}  25n {vdd}  25.05n 0  27.5n 0  27.55n {vdd}  29n {vdd}
+ 29.05n 0  31.5n 0  31.55n {vdd}  33n {vdd}  33.05n 0  35.5n 0
+ 35.55n {vdd}  37n {vdd}  37.05n 0  39.5n 0  39.55n {vdd}  41n {vdd}
+ 41.05n 0  43.5n 0  43.55n {vdd}  45n {vdd}  45.05n 0  47.5n 0
+ 47.55n {vdd}  49n {vdd}  49.05n 0  51.5n 0  51.55n {vdd}  53n {vdd}
+ 53.05n 0  55.5n 0  55.55n {vdd}  57n {vdd}  57.05n 0  59.5n 0
+ 59.55n {vdd}  61n {vdd}  61.05n 0  63.5n 0  63.55n {vdd}  65n {vdd}
+ 65.05n 0  67.5n 0  67.55n {vdd}  69n {vdd}  69.05n 0  71.5n 0
+ 71.55n {vdd}  73n {vdd}  73.05n 0  75.5n 0  75.55n {vdd}  77n {vdd}
+ 77.05n 0  79.5n 0  79.55n {vdd}  81n {vdd}  81.05n 0  83.5n 0
+ 83.55n {vdd}  85n {vdd}  85.05n 0  87.5n 0  87.55n {vdd}  89n {vdd}
+ 89.05n 0  91.5n 0  91.55n {vdd}  93n {vdd}  93.05n 0  95.5n 0
+ 95.55n {vdd}  97n {vdd}  97.05n 0  99.5n 0  99.55n {vdd}  101n {vdd}
+ 101.05n 0  103.5n 0  103.55n {vdd}  105n {vdd}  105.05n 0  107.5n 0
+ 107.55n {vdd}  109n {vdd}  109.05n 0  111.5n 0  111.55n {vdd}  113n {vdd}
+ 113.05n 0  115.5n 0  115.55n {vdd}  117n {vdd}  117.05n 0  119.5n 0
+ 119.55n {vdd}  121n {vdd}  121.05n 0  123.5n 0  123.55n {vdd}  125n {vdd}
+ 125.05n 0  127.5n 0  127.55n {vdd}  129n {vdd}  129.05n 0  131.5n 0
+ 131.55n {vdd}  133n {vdd}  133.05n 0  135.5n 0  135.55n {vdd}  137n {vdd}
+ 137.05n 0  139.5n 0  139.55n {vdd}  141n {vdd}  141.05n 0  143.5n 0
+ 143.55n {vdd}  145n {vdd}  145.05n 0  147.5n 0  147.55n {vdd}  149n {vdd}
+ 149.05n 0  151.5n 0  151.55n {vdd}  153n {vdd}  153.05n 0  155.5n 0
+ 155.55n {vdd}  157n {vdd}  157.05n 0  159.5n 0  159.55n {vdd}  161n {vdd}
+ 161.05n 0  163.5n 0  163.55n {vdd}  165n {vdd}  165.05n 0  167.5n 0
+ 167.55n {vdd}  169n {vdd}  169.05n 0  171.5n 0  171.55n {vdd}  173n {vdd}
+ 173.05n 0  175.5n 0  175.55n {vdd}  177n {vdd}  177.05n 0  179.5n 0
+ 179.55n {vdd}  181n {vdd}  181.05n 0  183.5n 0  183.55n {vdd}  185n {vdd}
+ 185.05n 0  187.5n 0  187.55n {vdd}  189n {vdd}  189.05n 0  191.5n 0
+ 191.55n {vdd}  193n {vdd}  193.05n 0  195.5n 0  195.55n {vdd}  197n {vdd}
+ 197.05n 0  199.5n 0  199.55n {vdd}  201n {vdd}  201.05n 0  203.5n 0
+ 203.55n {vdd}  205n {vdd}  205.05n 0  207.5n 0  207.55n {vdd}  209n {vdd}
+ 209.05n 0  211.5n 0  211.55n {vdd}  213n {vdd}  213.05n 0  215.5n 0
+ 215.55n {vdd}  217n {vdd}  217.05n 0  219.5n 0  219.55n {vdd}  221n {vdd}
+ 221.05n 0  223.5n 0  223.55n {vdd}  225n {vdd}  225.05n 0  227.5n 0
+ 227.55n {vdd}  229n {vdd}  229.05n 0  231.5n 0  231.55n {vdd}  233n {vdd}
+ 233.05n 0  235.5n 0  235.55n {vdd}  237n {vdd}  237.05n 0  239.5n 0
+ 239.55n {vdd}  241n {vdd}  241.05n 0  243.5n 0  243.55n {vdd}  245n {vdd}
+ 245.05n 0  247.5n 0  247.55n {vdd}  249n {vdd}  249.05n 0  251.5n 0
+ 251.55n {vdd}  253n {vdd}  253.05n 0  255.5n 0  255.55n {vdd}  257n {vdd}
+ 257.05n 0  267.2n 0  267.25n {vdd}  268.7n {vdd}  268.75n 0  279.2n 0
+ 279.25n {vdd}  280.7n {vdd}  280.75n 0)
VWWLEN  wwlen_src 0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  3.5n 0  3.55n {vdd}  5n {vdd}
+ 5.05n 0  7.5n 0  7.55n {vdd}  9n {vdd}  9.05n 0  11.5n 0
+ 11.55n {vdd}  13n {vdd}  13.05n 0  15.5n 0  15.55n {vdd}  17n {vdd}
+ 17.05n 0  19.5n 0  19.55n {vdd}  21n {vdd}  21.05n 0  23.5n 0
+ 23.55n {vdd}  25n {vdd}  25.05n 0  27.5n 0  27.55n {vdd}  29n {vdd}
+ 29.05n 0  31.5n 0  31.55n {vdd}  33n {vdd}  33.05n 0  35.5n 0
+ 35.55n {vdd}  37n {vdd}  37.05n 0  39.5n 0  39.55n {vdd}  41n {vdd}
+ 41.05n 0  43.5n 0  43.55n {vdd}  45n {vdd}  45.05n 0  47.5n 0
+ 47.55n {vdd}  49n {vdd}  49.05n 0  51.5n 0  51.55n {vdd}  53n {vdd}
+ 53.05n 0  55.5n 0  55.55n {vdd}  57n {vdd}  57.05n 0  59.5n 0
+ 59.55n {vdd}  61n {vdd}  61.05n 0  63.5n 0  63.55n {vdd}  65n {vdd}
+ 65.05n 0  67.5n 0  67.55n {vdd}  69n {vdd}  69.05n 0  71.5n 0
+ 71.55n {vdd}  73n {vdd}  73.05n 0  75.5n 0  75.55n {vdd}  77n {vdd}
+ 77.05n 0  79.5n 0  79.55n {vdd}  81n {vdd}  81.05n 0  83.5n 0
+ 83.55n {vdd}  85n {vdd}  85.05n 0  87.5n 0  87.55n {vdd}  89n {vdd}
+ 89.05n 0  91.5n 0  91.55n {vdd}  93n {vdd}  93.05n 0  95.5n 0
+ 95.55n {vdd}  97n {vdd}  97.05n 0  99.5n 0  99.55n {vdd}  101n {vdd}
+ 101.05n 0  103.5n 0  103.55n {vdd}  105n {vdd}  105.05n 0  107.5n 0
+ 107.55n {vdd}  109n {vdd}  109.05n 0  111.5n 0  111.55n {vdd}  113n {vdd}
+ 113.05n 0  115.5n 0  115.55n {vdd}  117n {vdd}  117.05n 0  119.5n 0
+ 119.55n {vdd}  121n {vdd}  121.05n 0  123.5n 0  123.55n {vdd}  125n {vdd}
+ 125.05n 0  127.5n 0  127.55n {vdd}  129n {vdd}  129.05n 0  131.5n 0
+ 131.55n {vdd}  133n {vdd}  133.05n 0  135.5n 0  135.55n {vdd}  137n {vdd}
+ 137.05n 0  139.5n 0  139.55n {vdd}  141n {vdd}  141.05n 0  143.5n 0
+ 143.55n {vdd}  145n {vdd}  145.05n 0  147.5n 0  147.55n {vdd}  149n {vdd}
+ 149.05n 0  151.5n 0  151.55n {vdd}  153n {vdd}  153.05n 0  155.5n 0
+ 155.55n {vdd}  157n {vdd}  157.05n 0  159.5n 0  159.55n {vdd}  161n {vdd}
+ 161.05n 0  163.5n 0  163.55n {vdd}  165n {vdd}  165.05n 0  167.5n 0
+ 167.55n {vdd}  169n {vdd}  169.05n 0  171.5n 0  171.55n {vdd}  173n {vdd}
+ 173.05n 0  175.5n 0  175.55n {vdd}  177n {vdd}  177.05n 0  179.5n 0
+ 179.55n {vdd}  181n {vdd}  181.05n 0  183.5n 0  183.55n {vdd}  185n {vdd}
+ 185.05n 0  187.5n 0  187.55n {vdd}  189n {vdd}  189.05n 0  191.5n 0
+ 191.55n {vdd}  193n {vdd}  193.05n 0  195.5n 0  195.55n {vdd}  197n {vdd}
+ 197.05n 0  199.5n 0  199.55n {vdd}  201n {vdd}  201.05n 0  203.5n 0
+ 203.55n {vdd}  205n {vdd}  205.05n 0  207.5n 0  207.55n {vdd}  209n {vdd}
+ 209.05n 0  211.5n 0  211.55n {vdd}  213n {vdd}  213.05n 0  215.5n 0
+ 215.55n {vdd}  217n {vdd}  217.05n 0  219.5n 0  219.55n {vdd}  221n {vdd}
+ 221.05n 0  223.5n 0  223.55n {vdd}  225n {vdd}  225.05n 0  227.5n 0
+ 227.55n {vdd}  229n {vdd}  229.05n 0  231.5n 0  231.55n {vdd}  233n {vdd}
+ 233.05n 0  235.5n 0  235.55n {vdd}  237n {vdd}  237.05n 0  239.5n 0
+ 239.55n {vdd}  241n {vdd}  241.05n 0  243.5n 0  243.55n {vdd}  245n {vdd}
+ 245.05n 0  247.5n 0  247.55n {vdd}  249n {vdd}  249.05n 0  251.5n 0
+ 251.55n {vdd}  253n {vdd}  253.05n 0  255.5n 0  255.55n {vdd}  257n {vdd}
+ 257.05n 0  270.2n 0  270.25n {vdd}  271.7n {vdd}  271.75n 0  282.2n 0
+ 282.25n {vdd}  283.7n {vdd}  283.75n 0)
VWSEN   wsen_src  0 pwl(
+ 0n {vdd}  1n {vdd}  1.05n 0  3.5n 0  3.55n {vdd}  5n {vdd}
+ 5.05n 0  7.5n 0  7.55n {vdd}  9n {vdd}  9.05n 0  11.5n 0
+ 11.55n {vdd}  13n {vdd}  13.05n 0  15.5n 0  15.55n {vdd}  17n {vdd}
+ 17.05n 0  19.5n 0  19.55n {vdd}  21n {vdd}  21.05n 0  23.5n 0
+ 23.55n {vdd}  25n {vdd}  25.05n 0  27.5n 0  27.55n {vdd}  29n {vdd}
+ 29.05n 0  31.5n 0  31.55n {vdd}  33n {vdd}  33.05n 0  35.5n 0
+ 35.55n {vdd}  37n {vdd}  37.05n 0  39.5n 0  39.55n {vdd}  41n {vdd}
+ 41.05n 0  43.5n 0  43.55n {vdd}  45n {vdd}  45.05n 0  47.5n 0
+ 47.55n {vdd}  49n {vdd}  49.05n 0  51.5n 0  51.55n {vdd}  53n {vdd}
+ 53.05n 0  55.5n 0  55.55n {vdd}  57n {vdd}  57.05n 0  59.5n 0
+ 59.55n {vdd}  61n {vdd}  61.05n 0  63.5n 0  63.55n {vdd}  65n {vdd}
+ 65.05n 0  67.5n 0  67.55n {vdd}  69n {vdd}  69.05n 0  71.5n 0
+ 71.55n {vdd}  73n {vdd}  73.05n 0  75.5n 0  75.55n {vdd}  77n {vdd}
+ 77.05n 0  79.5n 0  79.55n {vdd}  81n {vdd}  81.05n 0  83.5n 0
+ 83.55n {vdd}  85n {vdd}  85.05n 0  87.5n 0  87.55n {vdd}  89n {vdd}
+ 89.05n 0  91.5n 0  91.55n {vdd}  93n {vdd}  93.05n 0  95.5n 0
+ 95.55n {vdd}  97n {vdd}  97.05n 0  99.5n 0  99.55n {vdd}  101n {vdd}
+ 101.05n 0  103.5n 0  103.55n {vdd}  105n {vdd}  105.05n 0  107.5n 0
+ 107.55n {vdd}  109n {vdd}  109.05n 0  111.5n 0  111.55n {vdd}  113n {vdd}
+ 113.05n 0  115.5n 0  115.55n {vdd}  117n {vdd}  117.05n 0  119.5n 0
+ 119.55n {vdd}  121n {vdd}  121.05n 0  123.5n 0  123.55n {vdd}  125n {vdd}
+ 125.05n 0  127.5n 0  127.55n {vdd}  129n {vdd}  129.05n 0  131.5n 0
+ 131.55n {vdd}  133n {vdd}  133.05n 0  135.5n 0  135.55n {vdd}  137n {vdd}
+ 137.05n 0  139.5n 0  139.55n {vdd}  141n {vdd}  141.05n 0  143.5n 0
+ 143.55n {vdd}  145n {vdd}  145.05n 0  147.5n 0  147.55n {vdd}  149n {vdd}
+ 149.05n 0  151.5n 0  151.55n {vdd}  153n {vdd}  153.05n 0  155.5n 0
+ 155.55n {vdd}  157n {vdd}  157.05n 0  159.5n 0  159.55n {vdd}  161n {vdd}
+ 161.05n 0  163.5n 0  163.55n {vdd}  165n {vdd}  165.05n 0  167.5n 0
+ 167.55n {vdd}  169n {vdd}  169.05n 0  171.5n 0  171.55n {vdd}  173n {vdd}
+ 173.05n 0  175.5n 0  175.55n {vdd}  177n {vdd}  177.05n 0  179.5n 0
+ 179.55n {vdd}  181n {vdd}  181.05n 0  183.5n 0  183.55n {vdd}  185n {vdd}
+ 185.05n 0  187.5n 0  187.55n {vdd}  189n {vdd}  189.05n 0  191.5n 0
+ 191.55n {vdd}  193n {vdd}  193.05n 0  195.5n 0  195.55n {vdd}  197n {vdd}
+ 197.05n 0  199.5n 0  199.55n {vdd}  201n {vdd}  201.05n 0  203.5n 0
+ 203.55n {vdd}  205n {vdd}  205.05n 0  207.5n 0  207.55n {vdd}  209n {vdd}
+ 209.05n 0  211.5n 0  211.55n {vdd}  213n {vdd}  213.05n 0  215.5n 0
+ 215.55n {vdd}  217n {vdd}  217.05n 0  219.5n 0  219.55n {vdd}  221n {vdd}
+ 221.05n 0  223.5n 0  223.55n {vdd}  225n {vdd}  225.05n 0  227.5n 0
+ 227.55n {vdd}  229n {vdd}  229.05n 0  231.5n 0  231.55n {vdd}  233n {vdd}
+ 233.05n 0  235.5n 0  235.55n {vdd}  237n {vdd}  237.05n 0  239.5n 0
+ 239.55n {vdd}  241n {vdd}  241.05n 0  243.5n 0  243.55n {vdd}  245n {vdd}
+ 245.05n 0  247.5n 0  247.55n {vdd}  249n {vdd}  249.05n 0  251.5n 0
+ 251.55n {vdd}  253n {vdd}  253.05n 0  255.5n 0  255.55n {vdd}  257n {vdd}
+ 257.05n 0  273.2n 0  273.25n {vdd}  274.7n {vdd}  274.75n 0  285.2n 0
+ 285.25n {vdd}  286.7n {vdd}  286.75n 0)

XBA0    a0      a0_src     vbench 0 sg13g2_buf_1
XBA1    a1      a1_src     vbench 0 sg13g2_buf_1
XBA2    a2      a2_src     vbench 0 sg13g2_buf_1
XBA3    a3      a3_src     vbench 0 sg13g2_buf_1
XBA4    a4      a4_src     vbench 0 sg13g2_buf_1
XBA5    a5      a5_src     vbench 0 sg13g2_buf_1
XBRWLEN rwlen   rwlen_src  vbench 0 sg13g2_buf_1
XBWWLEN wwlen   wwlen_src  vbench 0 sg13g2_buf_1
XBWSEN  wsen    wsen_src   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Trunk buffers and decoder
* ----------------------------------------------------------------------------

XTRWLEN rwlen   rwlen_t    vtrunk 0 nosdl_ctrlbuf_group
XTWWLEN wwlen   wwlen_t    vtrunk 0 nosdl_ctrlbuf_group
XTWSEN  wsen    wsen_t     vtrunk 0 nosdl_ctrlbuf_group

* The replica's copy of a group gate, select tied on, loads the RWLEN trunk.
* What it drives belongs to the replica, so it has a supply of its own.
XREP    vrep rwlen_t 0 0 rep_rwlen rep_wwlen rep_wsen vrep 0 nosdl_group
CREP    rep_rwlen 0 2f

XDEC vdec 0 a0 a1 a2 a3 a4 a5 rwlen_t wwlen_t wsen_t
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31
+ rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47
+ rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31
+ wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47
+ wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63
+ wsb0 wsb1 wsb2 wsb3 wsb4 wsb5 wsb6 wsb7 wsb8 wsb9 wsb10 wsb11 wsb12 wsb13 wsb14 wsb15
+ wsb16 wsb17 wsb18 wsb19 wsb20 wsb21 wsb22 wsb23 wsb24 wsb25 wsb26 wsb27 wsb28 wsb29 wsb30 wsb31
+ wsb32 wsb33 wsb34 wsb35 wsb36 wsb37 wsb38 wsb39 wsb40 wsb41 wsb42 wsb43 wsb44 wsb45 wsb46 wsb47
+ wsb48 wsb49 wsb50 wsb51 wsb52 wsb53 wsb54 wsb55 wsb56 wsb57 wsb58 wsb59 wsb60 wsb61 wsb62 wsb63
+ nosdl_decoder64

* Row loads of 16 columns, cell gates and wire together, from the pin charge
* of the extracted bank column at typical in the energy model's column
* bench: RWL 1.24 fF, WWL 1.44 fF and WSB 4.10 fF a column.
CRWL0  rwl0  0 19.8f
CWWL0  wwl0  0 23.0f
CWSB0  wsb0  0 65.6f
CRWL1  rwl1  0 19.8f
CWWL1  wwl1  0 23.0f
CWSB1  wsb1  0 65.6f
CRWL2  rwl2  0 19.8f
CWWL2  wwl2  0 23.0f
CWSB2  wsb2  0 65.6f
CRWL3  rwl3  0 19.8f
CWWL3  wwl3  0 23.0f
CWSB3  wsb3  0 65.6f
CRWL4  rwl4  0 19.8f
CWWL4  wwl4  0 23.0f
CWSB4  wsb4  0 65.6f
CRWL5  rwl5  0 19.8f
CWWL5  wwl5  0 23.0f
CWSB5  wsb5  0 65.6f
CRWL6  rwl6  0 19.8f
CWWL6  wwl6  0 23.0f
CWSB6  wsb6  0 65.6f
CRWL7  rwl7  0 19.8f
CWWL7  wwl7  0 23.0f
CWSB7  wsb7  0 65.6f
CRWL8  rwl8  0 19.8f
CWWL8  wwl8  0 23.0f
CWSB8  wsb8  0 65.6f
CRWL9  rwl9  0 19.8f
CWWL9  wwl9  0 23.0f
CWSB9  wsb9  0 65.6f
CRWL10 rwl10 0 19.8f
CWWL10 wwl10 0 23.0f
CWSB10 wsb10 0 65.6f
CRWL11 rwl11 0 19.8f
CWWL11 wwl11 0 23.0f
CWSB11 wsb11 0 65.6f
CRWL12 rwl12 0 19.8f
CWWL12 wwl12 0 23.0f
CWSB12 wsb12 0 65.6f
CRWL13 rwl13 0 19.8f
CWWL13 wwl13 0 23.0f
CWSB13 wsb13 0 65.6f
CRWL14 rwl14 0 19.8f
CWWL14 wwl14 0 23.0f
CWSB14 wsb14 0 65.6f
CRWL15 rwl15 0 19.8f
CWWL15 wwl15 0 23.0f
CWSB15 wsb15 0 65.6f
CRWL16 rwl16 0 19.8f
CWWL16 wwl16 0 23.0f
CWSB16 wsb16 0 65.6f
CRWL17 rwl17 0 19.8f
CWWL17 wwl17 0 23.0f
CWSB17 wsb17 0 65.6f
CRWL18 rwl18 0 19.8f
CWWL18 wwl18 0 23.0f
CWSB18 wsb18 0 65.6f
CRWL19 rwl19 0 19.8f
CWWL19 wwl19 0 23.0f
CWSB19 wsb19 0 65.6f
CRWL20 rwl20 0 19.8f
CWWL20 wwl20 0 23.0f
CWSB20 wsb20 0 65.6f
CRWL21 rwl21 0 19.8f
CWWL21 wwl21 0 23.0f
CWSB21 wsb21 0 65.6f
CRWL22 rwl22 0 19.8f
CWWL22 wwl22 0 23.0f
CWSB22 wsb22 0 65.6f
CRWL23 rwl23 0 19.8f
CWWL23 wwl23 0 23.0f
CWSB23 wsb23 0 65.6f
CRWL24 rwl24 0 19.8f
CWWL24 wwl24 0 23.0f
CWSB24 wsb24 0 65.6f
CRWL25 rwl25 0 19.8f
CWWL25 wwl25 0 23.0f
CWSB25 wsb25 0 65.6f
CRWL26 rwl26 0 19.8f
CWWL26 wwl26 0 23.0f
CWSB26 wsb26 0 65.6f
CRWL27 rwl27 0 19.8f
CWWL27 wwl27 0 23.0f
CWSB27 wsb27 0 65.6f
CRWL28 rwl28 0 19.8f
CWWL28 wwl28 0 23.0f
CWSB28 wsb28 0 65.6f
CRWL29 rwl29 0 19.8f
CWWL29 wwl29 0 23.0f
CWSB29 wsb29 0 65.6f
CRWL30 rwl30 0 19.8f
CWWL30 wwl30 0 23.0f
CWSB30 wsb30 0 65.6f
CRWL31 rwl31 0 19.8f
CWWL31 wwl31 0 23.0f
CWSB31 wsb31 0 65.6f
CRWL32 rwl32 0 19.8f
CWWL32 wwl32 0 23.0f
CWSB32 wsb32 0 65.6f
CRWL33 rwl33 0 19.8f
CWWL33 wwl33 0 23.0f
CWSB33 wsb33 0 65.6f
CRWL34 rwl34 0 19.8f
CWWL34 wwl34 0 23.0f
CWSB34 wsb34 0 65.6f
CRWL35 rwl35 0 19.8f
CWWL35 wwl35 0 23.0f
CWSB35 wsb35 0 65.6f
CRWL36 rwl36 0 19.8f
CWWL36 wwl36 0 23.0f
CWSB36 wsb36 0 65.6f
CRWL37 rwl37 0 19.8f
CWWL37 wwl37 0 23.0f
CWSB37 wsb37 0 65.6f
CRWL38 rwl38 0 19.8f
CWWL38 wwl38 0 23.0f
CWSB38 wsb38 0 65.6f
CRWL39 rwl39 0 19.8f
CWWL39 wwl39 0 23.0f
CWSB39 wsb39 0 65.6f
CRWL40 rwl40 0 19.8f
CWWL40 wwl40 0 23.0f
CWSB40 wsb40 0 65.6f
CRWL41 rwl41 0 19.8f
CWWL41 wwl41 0 23.0f
CWSB41 wsb41 0 65.6f
CRWL42 rwl42 0 19.8f
CWWL42 wwl42 0 23.0f
CWSB42 wsb42 0 65.6f
CRWL43 rwl43 0 19.8f
CWWL43 wwl43 0 23.0f
CWSB43 wsb43 0 65.6f
CRWL44 rwl44 0 19.8f
CWWL44 wwl44 0 23.0f
CWSB44 wsb44 0 65.6f
CRWL45 rwl45 0 19.8f
CWWL45 wwl45 0 23.0f
CWSB45 wsb45 0 65.6f
CRWL46 rwl46 0 19.8f
CWWL46 wwl46 0 23.0f
CWSB46 wsb46 0 65.6f
CRWL47 rwl47 0 19.8f
CWWL47 wwl47 0 23.0f
CWSB47 wsb47 0 65.6f
CRWL48 rwl48 0 19.8f
CWWL48 wwl48 0 23.0f
CWSB48 wsb48 0 65.6f
CRWL49 rwl49 0 19.8f
CWWL49 wwl49 0 23.0f
CWSB49 wsb49 0 65.6f
CRWL50 rwl50 0 19.8f
CWWL50 wwl50 0 23.0f
CWSB50 wsb50 0 65.6f
CRWL51 rwl51 0 19.8f
CWWL51 wwl51 0 23.0f
CWSB51 wsb51 0 65.6f
CRWL52 rwl52 0 19.8f
CWWL52 wwl52 0 23.0f
CWSB52 wsb52 0 65.6f
CRWL53 rwl53 0 19.8f
CWWL53 wwl53 0 23.0f
CWSB53 wsb53 0 65.6f
CRWL54 rwl54 0 19.8f
CWWL54 wwl54 0 23.0f
CWSB54 wsb54 0 65.6f
CRWL55 rwl55 0 19.8f
CWWL55 wwl55 0 23.0f
CWSB55 wsb55 0 65.6f
CRWL56 rwl56 0 19.8f
CWWL56 wwl56 0 23.0f
CWSB56 wsb56 0 65.6f
CRWL57 rwl57 0 19.8f
CWWL57 wwl57 0 23.0f
CWSB57 wsb57 0 65.6f
CRWL58 rwl58 0 19.8f
CWWL58 wwl58 0 23.0f
CWSB58 wsb58 0 65.6f
CRWL59 rwl59 0 19.8f
CWWL59 wwl59 0 23.0f
CWSB59 wsb59 0 65.6f
CRWL60 rwl60 0 19.8f
CWWL60 wwl60 0 23.0f
CWSB60 wsb60 0 65.6f
CRWL61 rwl61 0 19.8f
CWWL61 wwl61 0 23.0f
CWSB61 wsb61 0 65.6f
CRWL62 rwl62 0 19.8f
CWWL62 wwl62 0 23.0f
CWSB62 wsb62 0 65.6f
CRWL63 rwl63 0 19.8f
CWWL63 wwl63 0 23.0f
CWSB63 wsb63 0 65.6f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
save v(a0) i(vdec) i(vtrunk)
+ v(xdec.l0) v(xdec.l1) v(xdec.l2) v(xdec.l3) v(xdec.l4) v(xdec.l5) v(xdec.l6) v(xdec.l7) v(xdec.g0) v(xdec.g1)
+ v(xdec.g2) v(xdec.g3) v(xdec.g4) v(xdec.g5) v(xdec.g6) v(xdec.g7) v(rwl0) v(rwl1) v(rwl2) v(rwl3)
+ v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13)
+ v(rwl14) v(rwl15) v(rwl16) v(rwl17) v(rwl18) v(rwl19) v(rwl20) v(rwl21) v(rwl22) v(rwl23)
+ v(rwl24) v(rwl25) v(rwl26) v(rwl27) v(rwl28) v(rwl29) v(rwl30) v(rwl31) v(rwl32) v(rwl33)
+ v(rwl34) v(rwl35) v(rwl36) v(rwl37) v(rwl38) v(rwl39) v(rwl40) v(rwl41) v(rwl42) v(rwl43)
+ v(rwl44) v(rwl45) v(rwl46) v(rwl47) v(rwl48) v(rwl49) v(rwl50) v(rwl51) v(rwl52) v(rwl53)
+ v(rwl54) v(rwl55) v(rwl56) v(rwl57) v(rwl58) v(rwl59) v(rwl60) v(rwl61) v(rwl62) v(rwl63)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9)
+ v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wwl16) v(wwl17) v(wwl18) v(wwl19)
+ v(wwl20) v(wwl21) v(wwl22) v(wwl23) v(wwl24) v(wwl25) v(wwl26) v(wwl27) v(wwl28) v(wwl29)
+ v(wwl30) v(wwl31) v(wwl32) v(wwl33) v(wwl34) v(wwl35) v(wwl36) v(wwl37) v(wwl38) v(wwl39)
+ v(wwl40) v(wwl41) v(wwl42) v(wwl43) v(wwl44) v(wwl45) v(wwl46) v(wwl47) v(wwl48) v(wwl49)
+ v(wwl50) v(wwl51) v(wwl52) v(wwl53) v(wwl54) v(wwl55) v(wwl56) v(wwl57) v(wwl58) v(wwl59)
+ v(wwl60) v(wwl61) v(wwl62) v(wwl63) v(wsb0) v(wsb1) v(wsb2) v(wsb3) v(wsb4) v(wsb5)
+ v(wsb6) v(wsb7) v(wsb8) v(wsb9) v(wsb10) v(wsb11) v(wsb12) v(wsb13) v(wsb14) v(wsb15)
+ v(wsb16) v(wsb17) v(wsb18) v(wsb19) v(wsb20) v(wsb21) v(wsb22) v(wsb23) v(wsb24) v(wsb25)
+ v(wsb26) v(wsb27) v(wsb28) v(wsb29) v(wsb30) v(wsb31) v(wsb32) v(wsb33) v(wsb34) v(wsb35)
+ v(wsb36) v(wsb37) v(wsb38) v(wsb39) v(wsb40) v(wsb41) v(wsb42) v(wsb43) v(wsb44) v(wsb45)
+ v(wsb46) v(wsb47) v(wsb48) v(wsb49) v(wsb50) v(wsb51) v(wsb52) v(wsb53) v(wsb54) v(wsb55)
+ v(wsb56) v(wsb57) v(wsb58) v(wsb59) v(wsb60) v(wsb61) v(wsb62) v(wsb63)

* The rows are judged against 100 mV and the settling against 2 ns, so the
* default relative tolerance is enough here. At slow it takes less than half
* the time points of the project's 1e-4, with the same faults and a settling
* within 30 ps of it.
option reltol=1e-3

* The budget's events are simulated at typical only, the one corner at
* 1.2 V.
let check_end  = 260n
let energy_end = 297n
let stop = check_end
if abs(vsupply - 1.2) < 1m
  let stop = energy_end
end
tran 0.1n $&stop 0 0.5n
rusage all

let half = 0.5 * vsupply
let band = 0.1 * vsupply
let quiet_limit = 0.1
let failed = 0

* ----------------------------------------------------------------------------
* Own lines and quiet lines
* ----------------------------------------------------------------------------
* Row r is addressed in step 57r mod 64. Its lines are its own from 2.4 ns
* into that step, just before the enables rise, to 2 ns into the next, by
* when its WSB must be back. Row 55 also owns the start. Elsewhere RWL and
* WWL stay below 100 mV and WSB within 100 mV of the supply. The largest
* excursion of a quiet line and the weakest own level are printed as well.
let faults = 0
let quiet_worst = 0
let own_weakest = vsupply
let row = 0
while row < 64
  set name = "$&row"
  let step = 57 * row - 64 * floor(57 * row / 64)
  let own_from = 1n + 4n * step + 2.4n
  let own_to   = own_from + 3.6n
  let own = (time ge own_from) and (time le own_to)
  if row = 55
    let own = own or (time le 3n)
  end
  let quiet = (time le check_end) and (not own)
  let rwl_own   = vecmax(v(rwl$name) * own)
  let wwl_own   = vecmax(v(wwl$name) * own)
  let wsb_own   = vsupply - vecmax((vsupply - v(wsb$name)) * own)
  let rwl_quiet = vecmax(v(rwl$name) * quiet)
  let wwl_quiet = vecmax(v(wwl$name) * quiet)
  let wsb_quiet = vsupply - vecmax((vsupply - v(wsb$name)) * quiet)
  let own_level = (rwl_own + wwl_own - abs(rwl_own - wwl_own)) / 2
  let own_level = (own_level + vsupply - wsb_own - abs(own_level - vsupply + wsb_own)) / 2
  let quiet_level = (rwl_quiet + wwl_quiet + abs(rwl_quiet - wwl_quiet)) / 2
  let quiet_level = (quiet_level + vsupply - wsb_quiet + abs(quiet_level - vsupply + wsb_quiet)) / 2
  if own_level < own_weakest
    let own_weakest = own_level
  end
  if quiet_level > quiet_worst
    let quiet_worst = quiet_level
  end
  if rwl_own < vsupply - band or wwl_own < vsupply - band or wsb_own > band
    let faults = faults + 1
    echo "row $name own: RWL $&rwl_own WWL $&wwl_own WSB $&wsb_own"
  end
  if rwl_quiet > quiet_limit or wwl_quiet > quiet_limit or wsb_quiet < vsupply - quiet_limit
    let faults = faults + 1
    echo "row $name quiet: RWL $&rwl_quiet WWL $&wwl_quiet WSB $&wsb_quiet"
  end
  let row = row + 1
end
let decoder_faults = faults
let quiet_worst_mv = 1000 * quiet_worst
let own_weakest_mv = 1000 * own_weakest

* ----------------------------------------------------------------------------
* Settling of the predecode and group lines
* ----------------------------------------------------------------------------
* A0 changes in every step. The worst deviation of the 16 lines from their
* final levels is followed through the step, and the time taken is its last
* fall through 10% of the supply, so a late glitch counts.
let settle_worst = 0
let step = 0
while step < 65
  let from = 1n + 4n * step
  let to = from + 2.9n
  let line  = step - 8 * floor(step / 8)
  let group = step + floor(step / 8)
  let group = group - 8 * floor(group / 8)
  let t_address = -1
  meas tran t_address when v(a0)=half cross=1 td=$&from
  let deviation = 0 * time
  let j = 0
  while j < 8
    set index = "$&j"
    let line_target = 0
    let group_target = 0
    if j = line
      let line_target = vsupply
    end
    if j = group
      let group_target = vsupply
    end
    let d = abs(v(xdec.l$index) - line_target)
    let deviation = (deviation + d + abs(deviation - d)) / 2
    let d = abs(v(xdec.g$index) - group_target)
    let deviation = (deviation + d + abs(deviation - d)) / 2
    let j = j + 1
  end
  let deviation = deviation * ((time ge from) and (time le to))
  let t_settled = -1
  meas tran t_settled when deviation=band fall=LAST
  if t_address < 0 or t_settled < 0
    let failed = failed + 1
  else
    let settle = t_settled - t_address
    if settle > settle_worst
      let settle_worst = settle
    end
  end
  let step = step + 1
end

print decoder_faults quiet_worst_mv own_weakest_mv
if failed > 0
  echo "bank_decoder: $&failed settling measures failed"
else
  let decode_settle_ns = 1e9 * settle_worst
  print decode_settle_ns
end

* ----------------------------------------------------------------------------
* Event charge at typical
* ----------------------------------------------------------------------------
* Charge of the decoder and trunk buffers in each window less the idle one,
* over the supply, in fF. The WSEN and WWLEN events hold the selected WSB
* and WWL, which the budget counts apart. Groups 0 and 7 bound the segments,
* so their mean is that of all eight. Each predecoder is fitted with a charge per changed bit
* and per change from its one-bit and three-bit changes. Over the mix, whose
* addresses are uniform, each predecoder changes 1.5 bits and changes its
* line with a chance of 7/8.
if stop > check_end
  let window = 0
  while window < 12
    set index = "$&window"
    let from = 261n + 3n * window
    let to = from + 3n
    meas tran q_dec_$index   integ i(vdec)   from=$&from to=$&to
    meas tran q_trunk_$index integ i(vtrunk) from=$&from to=$&to
    let window = window + 1
  end
  let scale = -1e15 / vsupply
  let idle = q_dec_0 + q_trunk_0
  let rwlen_group0_ff = scale * (q_dec_2 + q_trunk_2 - idle)
  let wwlen_group0_ff = scale * (q_dec_3 + q_trunk_3 - idle)
  let wsen_group0_ff  = scale * (q_dec_4 + q_trunk_4 - idle)
  let rwlen_group7_ff = scale * (q_dec_6 + q_trunk_6 - idle)
  let wwlen_group7_ff = scale * (q_dec_7 + q_trunk_7 - idle)
  let wsen_group7_ff  = scale * (q_dec_8 + q_trunk_8 - idle)
  let rwlen_trunk_ff  = scale * (q_trunk_2 - q_trunk_0)
  let wwlen_trunk_ff  = scale * (q_trunk_3 - q_trunk_0)
  let wsen_trunk_ff   = scale * (q_trunk_4 - q_trunk_0)
  let rwlen_event_ff  = (rwlen_group0_ff + rwlen_group7_ff) / 2
  let wwlen_event_ff  = (wwlen_group0_ff + wwlen_group7_ff) / 2
  let wsen_event_ff   = (wsen_group0_ff + wsen_group7_ff) / 2

  let line_two_ff    = scale * (q_dec_1 - q_dec_0)
  let group_three_ff = scale * (q_dec_5 - q_dec_0)
  let line_one_ff    = scale * (q_dec_9 - q_dec_0)
  let line_three_ff  = scale * (q_dec_10 - q_dec_0)
  let group_one_ff   = scale * (q_dec_11 - q_dec_0)
  let line_bit     = (line_three_ff - line_one_ff) / 2
  let line_change  = line_one_ff - line_bit
  let group_bit    = (group_three_ff - group_one_ff) / 2
  let group_change = group_one_ff - group_bit
  let address_change_ff = 1.5 * (line_bit + group_bit) + 0.875 * (line_change + group_change)

  print rwlen_group0_ff rwlen_group7_ff rwlen_trunk_ff rwlen_event_ff
  print wwlen_group0_ff wwlen_group7_ff wwlen_trunk_ff wwlen_event_ff
  print wsen_group0_ff wsen_group7_ff wsen_trunk_ff wsen_event_ff
  print line_one_ff line_two_ff line_three_ff group_one_ff group_three_ff
  print address_change_ff
end
.endc

.end
