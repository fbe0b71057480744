.subckt t2v_core IREF START STOP CLR VCM VREFP INT_RST HOLD HELD STARTED STOPPED VDDA VDD VSS
Xbias IREF nbias pbias VDDA VSS bias
Xgating START STOP bound CLR nbias sum VCM STARTED STOPPED VDD VSS gating
Xintegrator sum VCM ramp INT_RST STARTED pbias VDDA VSS integrator
Xhold ramp VCM HELD HOLD pbias VDDA VSS sample_hold
Xbound ramp VREFP nbias bound VDD VSS ramp_bound
.ends t2v_core
