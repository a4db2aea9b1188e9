kit = "ihp-sg13g2"
[site
name = "CoreSite"
