`timescale 1ns / 1ps

// one charge into the model at 1 us; prints the hit's rise and width. The model bench sets the
// channel's parameters by defparam.
module model_tot #(
    parameter real charge_fc = 50.0
);

    logic hit;
    real out_mv;
    real rise = -1.0;
    real fall = -1.0;

    channel_model channel (.hit(hit), .out_mv(out_mv));

    always @(posedge hit) if (rise < 0.0) rise = $realtime;
    always @(negedge hit) if (fall < 0.0) fall = $realtime;

    initial begin
        #1000 channel.inject(charge_fc);
        #20000;
        if (rise < 0.0 || fall < 0.0)
            $fatal(1, "model_tot: no hit at %f fC", charge_fc);
        $display("model_rise_ns = %.4f", rise - 1000.0);
        $display("model_tot_ns = %.4f", fall - rise);
        $finish;
    end

endmodule
