# av_decap_24

av_decap_24 is a decoupling capacitor of 24 sites, drawn by `avrow cell decap --sites 24` like av_decap_12. The three decaps of the library are described together in `cells/av_decap_12/README.md`.
