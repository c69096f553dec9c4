// Wake-up and reset sequencing of the junco-wake supply, powered from the rail.
module wake_ctrl (
    input  logic pd,       // power-down, active high
    input  logic por_ok,   // vreg above the POR threshold
    input  logic ref_ok,   // reference core current established
    input  logic vreg_hi,  // vreg above about 1.0 V
    output logic ldo_en,
    output logic por_en,
    output logic boost,    // LDO pass gate pulled on to charge creg
    output logic rst       // holds rst_n low
);

    assign ldo_en = !pd;
    assign por_en = !pd;

    // Boost ends on vreg_hi as well as por_ok, because por_ok stays low after a short power-down
    // while creg is still charged.
    assign boost = !pd && !por_ok && !vreg_hi;

    assign rst = pd || !por_ok || !ref_ok;

endmodule
