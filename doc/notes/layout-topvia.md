# TopVia1 cuts in the Magic stacks

The first extraction of core_hb left the top plates of both coupling capacitors unconnected (LVS: "port dp lacks 1 cap_cmim top plate", `signoff extract signoff/tankcore.toml core_hb`). Magic fills a via5 area with TopVia1 cuts of 0.42 um at 0.1 um from its edge, so an area under 0.62 um gets no cut at all and the GDS carries TopMetal1 with no path down. The stacks from TopMetal1 to the drains now use a 1.0 um area, which gives one cut inside a 2.6 um TopMetal1 strip.
