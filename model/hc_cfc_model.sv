// Real-number model of hc_cfc, the analog part of the converter, for Verilator.
// The integrator is kept as the charge q taken from the summing node since reset,
// so out = vcm + vos + q/Cf until the OTA rails, after which the extra charge pulls
// sum down. Each injection returns the code's charge plus what the array's right
// plate takes from sum as S2 opens, and out settles to its new level with the
// loop's time constant. The model advances once per clock edge, right after the
// logic has moved, to the next edge (edge_index), and gives comp at that edge.
`timescale 1ns / 1ps

module hc_cfc_model (
    input  logic       step,
    input  longint     edge_index,
    input  logic       inj,
    input  logic       rst,
    input  logic       in_en,
    input  logic [4:0] trim,
    input  real        i_in,
    input  real        cs,

    input  real        vcm,
    input  real        vos,
    input  real        cf,
    input  real        c_par,
    input  real        c_array,
    input  real        q_base,
    input  real        q_bit0,
    input  real        q_bit1,
    input  real        q_bit2,
    input  real        q_bit3,
    input  real        q_bit4,
    input  real        gbw,
    input  real        f_settle,
    input  real        t_plate,
    input  real        residual,
    input  real        vtrip_hi,
    input  real        vtrip_lo,
    input  real        t_cmp_rise,
    input  real        t_cmp_fall,
    input  real        i_leak,
    input  real        out_hi,
    input  real        out_lo,
    input  real        v_sum_min,

    output logic       comp,
    output real        out,
    output real        sum,
    output int         quiet_half
);

    localparam real T_HALF = 50.0e-9;
    localparam real PI = 3.141592653589793;
    localparam int  QUIET_MAX = 1 << 30;
    localparam int  NEWTON_STEPS = 60;
    localparam real RESOLUTION = 1e-13;
    // after 36 time constants the tail is below a double's resolution of out
    localparam real TAIL_SPAN = 36.0;

    typedef enum logic [1:0] {RESET, ISOLATE, INTEGRATE} mode_t;

    // Integrator, as a straight line from its last anchor:
    //   q(t) = min(q_a + i (t - t_a), q_max)
    //   out(t) = vcm + vos + q(t)/Cf + p_a exp(-(t - t_p)/tau)
    // Every value below is a function of t and the anchors alone, so that one long
    // step and many short ones give the same numbers to the last bit.
    mode_t  mode;
    real    q_a, t_a, i_node, c_node, q_max;
    real    p_a, t_p, tau;
    real    i_seen, cs_seen;
    logic   inj_seen, started;
    longint edge_seen;

    // Comparator: tripped turns at out's crossings of the trip points, comp follows it
    // after the rise or fall delay.
    logic   tripped;
    real    event_time [2];
    logic   event_value [2];
    int     events;

    function automatic real charge_at(real t);
        return (q_a + i_node * (t - t_a) > q_max) ? q_max : q_a + i_node * (t - t_a);
    endfunction

    function automatic real tail_at(real t);
        return (p_a == 0.0 || t - t_p > TAIL_SPAN * tau) ? 0.0 : p_a * $exp((t_p - t) / tau);
    endfunction

    // out before its rails clamp it; both trip points lie between the rails
    function automatic real swing_at(real t);
        return vcm + vos + charge_at(t) / cf + tail_at(t);
    endfunction

    function automatic logic tail_alive(real t);
        return p_a != 0.0 && t - t_p <= TAIL_SPAN * tau;
    endfunction

    function automatic real rail_charge();
        return cf * (out_hi - vcm - vos);
    endfunction

    function automatic real code_charge();
        return q_base + (trim[0] ? q_bit0 : 0.0) + (trim[1] ? q_bit1 : 0.0)
             + (trim[2] ? q_bit2 : 0.0) + (trim[3] ? q_bit3 : 0.0)
             + (trim[4] ? q_bit4 : 0.0);
    endfunction

    task automatic enter(mode_t next, real t);
        q_a = charge_at(t);
        t_a = t;
        if (next == RESET) begin
            q_a = 0.0;
            p_a = 0.0;
        end else if (next == INTEGRATE && mode != INTEGRATE) begin
            // Sin joins Cs, held at vcm by Sp, to sum at vcm + vos
            q_a = q_a + cs * vos;
        end
        mode = next;
        case (mode)
            INTEGRATE: begin
                i_node = i_in + i_leak;
                c_node = cs + c_par;
            end
            ISOLATE: begin
                i_node = i_leak;
                c_node = c_par;
            end
            default: begin
                i_node = 0.0;
                c_node = c_par;
            end
        endcase
        // below this sum would reach v_sum_min, and the junctions there feed the node
        q_max = rail_charge() + (cf + c_node) * (vcm + vos - v_sum_min);
    endtask

    // One injection, the plates stepping at t. It delivers the code's charge, less the
    // residual that an injection into the integrating node falls short of one into a
    // held node, plus what the array's right plate takes as it leaves S2 at sum's
    // level: below vcm by the ramp's lag, or by the sag of a railed node.
    task automatic inject(real t);
        real q = charge_at(t);
        real q_code = code_charge() * (1.0 - residual);
        real excess = q - rail_charge();
        real swing = swing_at(t);
        real lag, sag, delivered;

        if (excess > 0.0) begin
            sag = (excess - q_code) / (cf + c_node + c_array);
            delivered = q_code + c_array * ((sag > 0.0) ? sag : 0.0);
        end else begin
            lag = i_node / cf / (2.0 * PI * gbw);
            delivered = q_code + c_array * lag;
        end

        q_a = q - delivered;
        t_a = t;
        p_a = swing - (vcm + vos + q_a / cf);
        t_p = t;
    endtask

    task automatic schedule(real t, logic value);
        if (events == 2) begin
            comp = event_value[0];
            event_time[0] = event_time[1];
            event_value[0] = event_value[1];
            events = 1;
        end
        event_time[events] = t;
        event_value[events] = value;
        events = events + 1;
    endtask

    // Time at which out crosses level in [lo, hi], which lie on either side of it.
    // Newton steps from the end where a convex path bends away from the crossing, so
    // that they approach it from one side; a halving whenever one would leave [lo, hi].
    function automatic real crossing_in(real lo, real hi, real level, logic rising);
        real t = rising ? hi : lo;
        real tail = tail_at(lo);
        real f = swing_at(lo) - level;
        real next;
        // a falling crossing starts where the tail alone would reach the level
        if (!rising && i_node >= 0.0 && f > 0.0 && f < tail)
            t = lo - tau * $ln(1.0 - f / tail);
        for (int k = 0; k < NEWTON_STEPS; k++) begin
            tail = tail_at(t);
            f = vcm + vos + charge_at(t) / cf + tail - level;
            if ((f >= 0.0) == rising) hi = t;
            else lo = t;
            next = t - f / (((q_a + i_node * (t - t_a) > q_max) ? 0.0 : i_node / cf) - tail / tau);
            if (hi - lo < RESOLUTION || (next - t < RESOLUTION && t - next < RESOLUTION)) break;
            if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
            t = next;
        end
        return hi;
    endfunction

    // Crossings of out with the trip points in [t0, t1]. Between injections out is a
    // ramp plus a decaying tail, which is convex: a rising crossing lies in the span
    // exactly when the end is above the trip point, and a falling one when the lowest
    // point is below it.
    task automatic watch(real t0, real t1);
        real level, end_swing, t_low, lo, hi;
        logic found;
        for (int k = 0; k < 4 && t0 < t1; k++) begin
            found = 1'b0;
            // p_a bounds the tail from above, and a tail that has died adds nothing
            if (!tripped) begin
                level = vtrip_hi;
                end_swing = vcm + vos + charge_at(t1) / cf + (tail_alive(t0) ? p_a : 0.0);
                if (end_swing >= level) end_swing = swing_at(t1);
                found = end_swing >= level;
                t_low = t1;
            end else if (i_node < 0.0 || p_a < 0.0 || vcm + vos + charge_at(t0) / cf < vtrip_lo
                         || tail_alive(t0)) begin
                level = vtrip_lo;
                t_low = t1;
                if (p_a > 0.0 && i_node > 0.0 && p_a * cf > tau * i_node) begin
                    t_low = t_p + tau * $ln(p_a * cf / (tau * i_node));
                    if (t_low < t0) t_low = t0;
                    if (t_low > t1) t_low = t1;
                end
                found = swing_at(t_low) < level;
            end
            if (!found) break;
            lo = t0;
            hi = t_low;
            t0 = crossing_in(lo, hi, level, !tripped);
            tripped = !tripped;
            schedule(t0 + (tripped ? t_cmp_rise : t_cmp_fall), tripped);
        end
    endtask

    initial begin
        mode = RESET;
        q_a = 0.0;
        t_a = 0.0;
        i_node = 0.0;
        c_node = 0.0;
        q_max = 0.0;
        p_a = 0.0;
        t_p = 0.0;
        tau = 1.0;
        i_seen = 0.0;
        cs_seen = 0.0;
        inj_seen = 1'b0;
        started = 1'b0;
        edge_seen = 0;
        tripped = 1'b0;
        events = 0;
        comp = 1'b0;
        out = 0.0;
        sum = 0.0;
        quiet_half = 0;
    end

    real   t_from, t_to, t_end, tail, level, excess, shortfall, bound, room;
    logic  injecting;
    mode_t next;

    always @(step) begin
        t_from = real'(edge_seen) * T_HALF;
        t_end = real'(edge_index) * T_HALF;
        next = (rst) ? RESET : (in_en ? INTEGRATE : ISOLATE);

        if (!started) begin
            tau = 1.0 / (2.0 * PI * f_settle);
            started = 1'b1;
            enter(RESET, t_from);
        end
        if (next != mode || i_in != i_seen || cs != cs_seen) begin
            enter(next, t_from);
            i_seen = i_in;
            cs_seen = cs;
        end

        // up to the plates stepping, then on to the end of the span
        injecting = inj && !inj_seen && mode != RESET;
        inj_seen = inj;
        t_to = injecting ? t_from + t_plate : t_end;
        for (int part = 0; part < 2; part++) begin
            watch(t_from, t_to);
            if (!injecting) break;
            inject(t_to);
            injecting = 1'b0;
            t_from = t_to;
            t_to = t_end;
        end

        while (events > 0 && event_time[0] <= t_end) begin
            comp = event_value[0];
            event_time[0] = event_time[1];
            event_value[0] = event_value[1];
            events = events - 1;
        end

        // out, sum, and the half periods over which comp surely stays low
        tail = tail_at(t_end);
        level = vcm + vos + charge_at(t_end) / cf + tail;
        out = (level > out_hi) ? out_hi : ((level < out_lo) ? out_lo : level);
        sum = vcm + vos;
        excess = charge_at(t_end) - rail_charge();
        shortfall = charge_at(t_end) - cf * (out_lo - vcm - vos);
        if (mode != RESET && excess > 0.0) sum = vcm + vos - excess / (cf + c_node);
        else if (mode != RESET && shortfall < 0.0) sum = vcm + vos - shortfall / (cf + c_node);
        else if (mode != RESET) sum = vcm + vos - i_node / cf / (2.0 * PI * gbw);

        quiet_half = 0;
        bound = level - tail + ((tail > 0.0) ? tail : 0.0);
        room = vtrip_hi - bound;
        if (!comp && !tripped && events == 0 && room > 0.0) begin
            if (i_node <= 0.0 || room * cf / i_node >= QUIET_MAX * T_HALF) quiet_half = QUIET_MAX;
            else quiet_half = int'($floor(room * cf / i_node / T_HALF));
        end

        edge_seen = edge_index;
    end

endmodule
