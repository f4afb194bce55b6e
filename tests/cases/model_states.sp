model_states: .ic lines as read_access sets them, for the model bench's state checks
.param vdd=1.8 bit=1
.ic v(xdut.xarray.q_15_0)={(1-bit)*vdd} v(xdut.xarray.qb_15_0)={bit*vdd} v(q0)={bit*vdd}
.ic v(xdut.xarray.q_0_15)={vdd} v(xdut.xarray.qb_0_15)=0
.end
