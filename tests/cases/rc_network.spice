* ------------------------------------------------------------------------------
* rc_network.spice    R-C stand-in for the noise of the input network
* ------------------------------------------------------------------------------

* Test input for the model's network noise only, never part of the IP. Each
* held comparator input sits on one capacitor behind a closed 1 kohm switch
* and a ladder node with a capacitor of its own, so the noise of inp minus
* inn is sqrt(kT/C_inp + kT/C_inn), 111.4 uV at 27 C for the UV side, and a
* deck that read the ladder nodes would give twice that.
.subckt monitor rail vref clk_in hyst rst_n above_uv above_ov clk_logic vdd vss
rtap      rail     uv_tap   100k
ctap      uv_tap   vss      0.25p
rsw_tap   uv_tap   uv_inp   1k
cinp      uv_inp   vss      1p
rref      vref     uv_ref   100k
cref      uv_ref   vss      0.125p
rsw_ref   uv_ref   uv_inn   1k
cinn      uv_inn   vss      0.5p
rov_tap   rail     ov_tap   100k
rsw_ovp   ov_tap   ov_inp   1k
cov_inp   ov_inp   vss      1p
rov_ref   vref     ov_ref   100k
rsw_ovn   ov_ref   ov_inn   1k
cov_inn   ov_inn   vss      1p
rflag_uv  above_uv vss      1meg
rflag_ov  above_ov vss      1meg
rclock    clk_in   clk_logic 1meg
.ends monitor
