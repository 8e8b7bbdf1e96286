# ---------------------------------------------------------------------------
# sky130_fd_sc_hd.tcl : kit facts for the SkyWater 130 nm HD cells
# ---------------------------------------------------------------------------

# models and netlists
set models         {${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice}
set process        tt
set netlist        {${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
set netlist_fixes  {}

# The kit's tables were characterised from extracted layout, so every cell
# is simulated from the C-only extraction that signoff extract writes of
# the kit's layout, the netlist that signoff itself simulates. The
# schematic above names the cells and their port order.
set netlist_source extracted
set extract_config {kits/sky130_fd_sc_hd/extract.toml}
# the special devices sit in the flip-flops, latches and mux4 cells
set pmos_models    {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__special_pfet_01v8_hvt}
set nmos_models    {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__special_nfet_01v8}
set spiceinit      {}

# supplies, power then ground, rail then bulk
set power          {VPWR VPB}
set ground         {VGND VNB}
set vdd            1.80

# Liberty, named exactly: the kit ships corners whose index values differ
set liberty_typical {
    ${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
}
set liberty_scaling {
    ${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib
    ${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
    ${PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
}
set library_name   wearchar_sky130_fd_sc_hd

# version of the installed PDK, named in every library written
set pdk_info       {${PDK_ROOT}/sky130A/.config/nodeinfo.json}
set pdk_parts      {sky130_fd_sc_hd sky130_fd_pr}

# signoff
set signoff_kit    sky130hd
