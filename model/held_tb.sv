// Rail current of the model's multiplier through the held network at +prf_dbm into a rail held at +held_v.
`timescale 1ns/1ps

module held_tb;

    field_drive drive();

    string path;
    real prf_dbm, held;

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params file given");
        if (!$value$plusargs("held_v=%f", held)) $fatal(1, "no +held_v given");
        prf_dbm = -10.0;
        void'($value$plusargs("prf_dbm=%f", prf_dbm));
        drive.load(path);
        $display("held_a = %.6e", drive.field_current(held, drive.source_peak(prf_dbm)));
        $finish;
    end

endmodule
