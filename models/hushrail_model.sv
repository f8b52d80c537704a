// Real-number model of the hushrail loop. The rail current through RA and the
// reference current through RB charge C2 at the OTA's summing node, and the
// OTA moves vctrl with one pole at the loop's unity-gain frequency and its
// measured DC gain. The ring integrates f(vctrl) from the which measured at the
// corner, and every fifth ring edge one half of a feedback unit takes
// C1x·V(sum) out of sum, with the settling residue that the packet runs left.

`timescale 1ns / 1fs

module hushrail_model #(
  parameter string PARAMETERS = "model_parameters.txt",
  parameter real   MAX_STEP_NS = 1.0,
  parameter int    SEED = 1,
  // 0 holds RA and RB at Vcm, to show what the sum's own voltage is worth
  parameter bit    SUM_FEEDS_RESISTORS = 1
) (
  input  real         vrail,
  input  logic        en,
  output logic [14:0] ph
);

  localparam int STAGES = 15;
  localparam int GRID = 1024;
  localparam int ROWS = 64;
  localparam real TWO_PI = 6.283185307179586;

  // parameters read from the file
  real vdd, vcm, c2, ota_gain, ota_ugf, ota_vq, rb, jitter;
  int units;
  // tables: RA against the rail, ln f against vctrl, and per packet against f
  localparam int RA = 0, RING = 1, C1X = 2, RELEASE = 3, MEAN = 4;
  real table_x [0:4][0:ROWS-1];
  real table_y [0:4][0:ROWS-1];
  int rows [0:4];

  // ln f on a uniform vctrl grid, for a cheap lookup every step
  real grid_low, grid_step;
  real grid_log_f [0:GRID];

  // loop state
  real x;          // vctrl that an ideal OTA would hold
  real e;          // OTA input error, V(sum) - Vcm
  real vctrl;
  real v_sum;
  real theta;      // fraction of the next ring edge
  real f_ring;     // instantaneous ring frequency
  real f_average;  // over the last whole ring period
  real c1x, release_residue, mean_residue;  // at f_average
  real rail_seen, ra_at_rail;
  real i_in;
  longint edges;
  int node;
  real edge_time [0:2*STAGES-1];
  real taken [0:2];
  int seed;

  function real lookup(input int which, input real value);
    int k, last;
    real share;
    last = rows[which] - 1;
    if (value <= table_x[which][0]) return table_y[which][0];
    if (value >= table_x[which][last]) return table_y[which][last];
    k = 0;
    while (table_x[which][k+1] < value) k++;
    share = (value - table_x[which][k]) / (table_x[which][k+1] - table_x[which][k]);
    return table_y[which][k] + share * (table_y[which][k+1] - table_y[which][k]);
  endfunction

  task automatic add_row(input int which, input real x, input real y);
    if (rows[which] == ROWS) $fatal(1, "hushrail_model: more than %0d rows", ROWS);
    if (rows[which] > 0 && x <= table_x[which][rows[which]-1])
      $fatal(1, "hushrail_model: which rows must ascend");
    table_x[which][rows[which]] = x;
    table_y[which][rows[which]] = y;
    rows[which]++;
  endtask

  function real ring_frequency(input real v);
    real position, share;
    int k;
    position = (v - grid_low) / grid_step;
    if (position <= 0.0) return $exp(grid_log_f[0]);
    if (position >= GRID) return $exp(grid_log_f[GRID]);
    k = $rtoi(position);
    share = position - k;
    return $exp(grid_log_f[k] + share * (grid_log_f[k+1] - grid_log_f[k]));
  endfunction

  // parameter file
  task automatic read_parameters();
    int fd, count;
    string line, key;
    real a, b, c, d;
    string path;
    if (!$value$plusargs("model_parameters=%s", path)) path = PARAMETERS;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hushrail_model: cannot open %s", path);
    for (int which = RA; which <= MEAN; which++) rows[which] = 0;
    units = 0; vdd = -1; vcm = -1; c2 = -1; ota_gain = -1; ota_ugf = -1; ota_vq = 1e9; rb = -1; jitter = -1;
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f %f %f %f", key, a, b, c, d);
      if (count <= 0 || key.substr(0, 0) == "#") continue;
      if (key == "vdd") vdd = a;
      else if (key == "vcm") vcm = a;
      else if (key == "c2") c2 = a;
      else if (key == "ota_gain") ota_gain = a;
      else if (key == "ota_ugf") ota_ugf = a;
      else if (key == "ota_vq") ota_vq = a;
      else if (key == "rb") rb = a;
      else if (key == "jitter") jitter = a;
      else if (key == "units") units = $rtoi(a);
      else if (key == "ra") add_row(RA, a, b);
      else if (key == "ring") add_row(RING, a, $ln(b));
      else if (key == "packet") begin
        if (count != 5) $fatal(1, "hushrail_model: short packet row in %s", path);
        add_row(C1X, a, b);
        add_row(RELEASE, a, c);
        add_row(MEAN, a, d);
      end
      else $fatal(1, "hushrail_model: unknown item %s in %s", key, path);
    end
    $fclose(fd);
    if (vdd <= 0 || vcm <= 0 || c2 <= 0 || ota_gain <= 0 || ota_ugf <= 0 || ota_vq > 1e8
        || rb <= 0 || jitter < 0 || !(units == 1 || units == 3) || rows[RA] < 1 || rows[RING] < 2 || rows[C1X] < 1)
      $fatal(1, "hushrail_model: %s lacks an item", path);
  endtask

  task automatic build_grid();
    grid_low = table_x[RING][0];
    grid_step = (table_x[RING][rows[RING]-1] - grid_low) / GRID;
    for (int k = 0; k <= GRID; k++) grid_log_f[k] = lookup(RING, grid_low + k * grid_step);
  endtask

  // disabled: vctrl parked at vdd, C1 empty
  task automatic park();
    x = vdd; e = 0.0; vctrl = vdd; v_sum = vcm; theta = 0.0;

    // Stage 0 holds its output high while disabled, so the ring rests with
    // the even nodes high, and the first edge at enable is stage 0's.
    node = 0;
    for (int k = 0; k < STAGES; k++) ph[k] = (k % 2 == 0);
    for (int k = 0; k < 2 * STAGES; k++) edge_time[k] = -1.0;
    for (int j = 0; j < 3; j++) taken[j] = 0.0;
    f_ring = ring_frequency(vctrl);
    f_average = f_ring;
    c1x = lookup(C1X, f_average);
    release_residue = lookup(RELEASE, f_average);
    mean_residue = lookup(MEAN, f_average);
  endtask

  // One packet: the half that was on sum leaves with C1x·V(sum) plus the
  // measured residue, and the other half, empty, takes C1x·V(sum).
  task packet(input int unit);
    real v_release, charge;
    v_release = vcm + e + release_residue;
    charge = c1x * v_release - taken[unit] + c1x * (vcm + e);
    taken[unit] = c1x * (vcm + e);
    x = x + charge / c2;
    e = e - charge / c2;
  endtask

  task ring_edge(input real now);
    real period;
    ph[node] = !ph[node];
    edges++;
    period = now - edge_time[edges % (2 * STAGES)];
    if (edge_time[edges % (2 * STAGES)] >= 0.0 && period > 0.0) begin
      f_average = 1.0 / period;
      c1x = lookup(C1X, f_average);
      release_residue = lookup(RELEASE, f_average);
      mean_residue = lookup(MEAN, f_average);
    end
    edge_time[edges % (2 * STAGES)] = now;
    if (node % (STAGES / units) == 2) packet(node / (STAGES / units));
    node = (node + 1) % STAGES;
  endtask

  // Integrator, OTA and ring phase over dt seconds at the present rail. The
  // OTA's input error relaxes towards what the ramp of vctrl and the finite
  // gain need, exactly for currents that hold over the step.
  task advance(input real dt);
    real f_start, e_target, relax, settle_share, e_mean;
    f_start = f_ring;
    if (vrail != rail_seen) begin
      rail_seen = vrail;
      ra_at_rail = lookup(RA, vrail);
    end
    relax = $exp(-TWO_PI * ota_ugf * dt);
    settle_share = (1.0 - relax) / (TWO_PI * ota_ugf * dt);

    // RA and RB see the mean of sum over the step, which after a packet is
    // still recovering from its dip
    e_mean = e;
    repeat (2) begin
      v_sum = SUM_FEEDS_RESISTORS ? vcm + e_mean + mean_residue : vcm;
      i_in = (vrail - v_sum) / ra_at_rail - v_sum / rb;
      e_target = i_in / (c2 * TWO_PI * ota_ugf) - (vctrl - ota_vq) / ota_gain;
      e_mean = e_target + (e - e_target) * settle_share;
    end

    e = e_target + (e - e_target) * relax;
    x = x - i_in * dt / c2;
    vctrl = x + e;
    f_ring = ring_frequency(vctrl);
    theta = theta + STAGES * (f_start + f_ring) * dt;
  endtask

  real dt, now, target, gauss;
  real saved_x, saved_e, saved_vctrl, saved_theta, saved_f;
  bit edge_due;

  initial begin
    read_parameters();
    build_grid();
    seed = SEED;
    edges = 0;
    rail_seen = -1.0;
    park();

    forever begin
      if (!en) begin
        park();
        @(posedge en);
      end

      // Step to the next ring edge, found from a trial step at the mean of
      // the start and end frequencies, or by at most MAX_STEP_NS.
      dt = (1.0 - theta) / (2 * STAGES * f_ring);
      edge_due = dt < MAX_STEP_NS * 1e-9;
      if (edge_due) begin
        saved_x = x; saved_e = e; saved_vctrl = vctrl; saved_theta = theta; saved_f = f_ring;
        advance(dt);
        if (theta > saved_theta) dt = dt * (1.0 - saved_theta) / (theta - saved_theta);
        x = saved_x; e = saved_e; vctrl = saved_vctrl; theta = saved_theta; f_ring = saved_f;
      end else begin
        dt = MAX_STEP_NS * 1e-9;
      end

      // Events land half a picosecond off the whole picoseconds, so a ring
      // edge never meets a clock edge.
      now = $realtime * 1e-9;
      target = ($floor((now + dt) * 1e12) + 0.5) * 1e-12;
      while (target <= now) target = target + 1e-12;
      #((target - now) * 1e9);
      advance(target - now);

      // A step that was not aimed at an edge can still pass one.
      while (theta >= 1.0 || (edge_due && theta > 0.99)) begin
        edge_due = 1'b0;
        theta = theta - 1.0;
        ring_edge(target);
        // The stage's own delay noise moves the next edge (an estimate from .noise).
        if (jitter > 0.0) begin
          gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
          theta = theta - gauss * jitter * 2 * STAGES * f_ring;
        end
      end
    end
  end

endmodule
