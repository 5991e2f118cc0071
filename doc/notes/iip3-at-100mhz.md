# IIP3 at fs = 100 MHz

The specification's tone plan puts the tones at fs + 60 and fs + 80 MHz and reads the product 2 f2 - f1 at fs + 100 MHz. At fs = 100 MHz that is 200 MHz, which is 2·fs. There the filter has its second notch, and the clock line at 2·fs falls into the same bin as the product. The IIP3 row is therefore set at 400 and 450 MHz only, and 100 MHz is recorded by `make iip3-100` with both plans.

| Plan | Product | tt | slow_cold |
|---|---|---|---|
| Specification's tones, fs + 60 and fs + 80 MHz | 200 MHz (2·fs) | +5.6 dBm (product -43.1 dBm) | +5.0 dBm (product -42.4 dBm) |
| Tones at fs + 60 and fs + 70 MHz | 180 MHz | +16.3 dBm (product -64.5 dBm) | +13.9 dBm (product -60.1 dBm) |

Each tone had -10 dBm of available power. The runs are `signoff sim signoff/stopnotch.toml iip3 --corner tt,slow_cold --at fs=1e8 --samples 0` and the same with `--at high_offset=7e7`, on the common-centroid extracted core with the first rebuild of the counter, through the package model (schematic counter and drivers).

With the specification's plan the reading is low, not high as a product on a notch would suggest. The product bin at 2·fs holds the clock line there, about 20 dB above the true third-order product, so the figure measures the clock line and not the switches' linearity. The second plan keeps the product 20 MHz off 2·fs, away from both the notch and the line, and reads the switches alone. Its figures are well above the +8 dBm limit.
