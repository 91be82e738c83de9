# Tuning coverage margin at the cap corners

The first frequency plan put band 01 at vtune 0.9 V at 2.54 GHz at tt (first osc run, ideal bias), so the fixed MIM was raised from 17.5 to 18.7 um square.
That gave 2.21 to 2.64 GHz at tt, but the cap-high corner ff_cold then reached only 2.522 GHz at the top, 0.7 % above 2.504 GHz, before any wiring from layout.
The MIM spread alone moves the whole band by about 5 % each way, which is more than the margin first budgeted for it.
The bank unit was made 12 % larger (b0 13.2 to 13.97 um square, b1 18.7 to 19.79 um square, switches W 40 to 45 and 80 to 90 um) and the fixed MIM trimmed to 18.43 um square, which widens the coverage to 2.20 to 2.67 GHz at tt.
The tune bench then gave 2.549 GHz at the top at ff_cold and 2.321 GHz at the bottom at ss_cold (tune bench at both corners, during design, with ideal bias sources in place of the bias block), a margin of about 2 % at each end. The sign-off run with the bias block gives the figures in the README.
