# av_decap_6

av_decap_6 is a decoupling capacitor of 6 sites, drawn by `avrow cell decap --sites 6` like av_decap_12. The three decaps of the library are described together in `cells/av_decap_12/README.md`.
