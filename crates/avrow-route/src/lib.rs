use avrow_geom::{gate_contact, gate_landing, place, AccessPoint, Cell, GateSite, Layer, Rect};
use avrow_stick::Stick;
use avrow_tech::{Error, Tech};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

mod notch;
pub use notch::{covered, union_area};

/// Net orders tried before the router gives up, each from a fixed shuffle.
pub const ATTEMPTS: usize = 48;

/// Extra cost of a bend, in nm of wire, so that straight runs win over staircases.
const BEND: i64 = 300;

/// Paths tried for one connection when the ones before leave a notch or neck.
const RETRIES: usize = 40;

/// Extra cost, per um, of wire that takes a contact height from a gate still waiting for its
/// contact.
const CROWD_PER_UM: i64 = 1000;

/// Cost of a further contact on a gate, so that poly stands in for Metal1 only where it
/// saves a detour.
const CONTACT: i64 = 600;

/// Lays out a stick cell: places its devices, connects every net in Metal1 on the track grid,
/// gives each signal pin its access points and checks the Metal1 it drew.
pub fn route(tech: &Tech, stick: &Stick) -> Result<Cell, Error> {
    let placed = place(tech, stick)?;
    let nets = nets_to_route(stick, &placed.cell, &placed.gates);
    let mut first_failure = None;
    for attempt in 0..ATTEMPTS {
        let order = shuffled(&nets, attempt);
        let mut router = Router::new(tech, placed.cell.clone(), placed.gates.clone());
        match router.run(stick, &order).and_then(|()| router.finish()) {
            Ok(cell) => return Ok(cell),
            Err(e) => {
                first_failure.get_or_insert(e);
            }
        }
    }
    let Error(message) = first_failure.expect("at least one attempt");
    Err(Error(format!("{} (after {} net orders)", message, ATTEMPTS)))
}

/// Nets with something to join or a pin to offer, the narrowest first, because a short net
/// has few ways round and a long one many.
fn nets_to_route(stick: &Stick, cell: &Cell, gates: &[GateSite]) -> Vec<String> {
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let widen = |spans: &mut BTreeMap<String, (i64, i64)>, net: &str, x0: i64, x1: i64| {
        let span = spans.entry(net.to_string()).or_insert((x0, x1));
        *span = (span.0.min(x0), span.1.max(x1));
    };
    for gate in gates {
        widen(&mut spans, &gate.net, gate.x, gate.x);
    }
    for shape in cell.on(Layer::Metal1) {
        if let Some(net) = &shape.net {
            if shape.rect.width() < cell.width {
                widen(&mut spans, net, shape.rect.x0, shape.rect.x1);
            }
        }
    }
    for port in &stick.ports {
        if stick.is_signal(&port.name) && !spans.contains_key(&port.name) {
            widen(&mut spans, &port.name, 0, cell.width);
        }
    }
    let mut nets: Vec<(i64, String)> = spans.into_iter().map(|(net, (x0, x1))| (x1 - x0, net)).collect();
    nets.sort();
    nets.into_iter().map(|(_, net)| net).collect()
}

/// The first attempt keeps the given order; later ones shuffle it with a fixed generator.
fn shuffled(nets: &[String], attempt: usize) -> Vec<String> {
    let mut order = nets.to_vec();
    if attempt == 0 {
        return order;
    }
    let mut state: u64 = 0x9e37_79b9_7f4a_7c15 ^ attempt as u64;
    for i in (1..order.len()).rev() {
        state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        let j = ((state >> 33) % (i as u64 + 1)) as usize;
        order.swap(i, j);
    }
    order
}

#[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Source {
    Tree,
    Gate(usize, i64),
}

/// A path of grid nodes, where it started and what it reached.
type Found = (Vec<(usize, usize)>, Source, Goal);

#[derive(Clone, Copy, PartialEq, Eq)]
enum Goal {
    Metal(usize),
    Gate(usize, i64),
    Access(i64, i64),
}

struct Router<'a> {
    tech: &'a Tech,
    cell: Cell,
    gates: Vec<GateSite>,
    /// Contact heights on each column.
    placed: Vec<Vec<i64>>,
    xs: Vec<i64>,
    ys: Vec<i64>,
    half: i64,
    space: i64,
    /// Nodes kept out of the next search, after a path through them left a notch.
    banned: BTreeSet<(usize, usize)>,
}

impl<'a> Router<'a> {
    fn new(tech: &'a Tech, cell: Cell, gates: Vec<GateSite>) -> Router<'a> {
        let pitch = tech.m2_pitch();
        let mut xs: Vec<i64> = (1..cell.width / pitch).map(|k| metal2_x(tech, k)).filter(|x| *x < cell.width).collect();
        xs.extend(gates.iter().map(|g| g.x));
        for shape in cell.on(Layer::Metal1) {
            if shape.rect.width() < cell.width {
                xs.push((shape.rect.x0 + shape.rect.x1) / 2);
            }
        }
        xs.sort();
        xs.dedup();
        let half_pitch = tech.m1_pitch() / 2;
        let rows = tech.row_height() / half_pitch;
        let mut ys: Vec<i64> = (2..rows - 1).map(|j| j * half_pitch).collect();
        for gate in &gates {
            ys.extend(&gate.candidates);
        }
        for shape in cell.on(Layer::Metal1) {
            if shape.rect.width() < cell.width {
                ys.push((shape.rect.y0 + shape.rect.y1) / 2);
            }
        }
        ys.sort();
        ys.dedup();
        let placed = vec![Vec::new(); gates.len()];
        Router {
            tech,
            cell,
            gates,
            placed,
            xs,
            ys,
            half: tech.rule("M1.a") / 2,
            space: tech.rule("M1.b"),
            banned: BTreeSet::new(),
        }
    }

    fn metal(&self, net: &str) -> Vec<Rect> {
        self.cell.on(Layer::Metal1).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
    }

    /// M1.b to every other net's Metal1, and half of M1.b to the cell's sides for the neighbours.
    fn legal(&self, rect: &Rect, net: &str) -> bool {
        let side = self.space / 2;
        if rect.x0 < side || rect.x1 > self.cell.width - side {
            return false;
        }
        self.cell.on(Layer::Metal1).all(|s| s.net.as_deref() == Some(net) || s.rect.gap(rect) >= self.space)
    }

    fn square(&self, ix: usize, iy: usize) -> Rect {
        Rect::centred(self.xs[ix], self.ys[iy], self.half, self.half)
    }

    fn run(&mut self, stick: &Stick, order: &[String]) -> Result<(), Error> {
        for net in order {
            self.connect(net)?;
            if stick.is_signal(net) {
                self.access(net)?;
            }
            notch::check(self.tech, &self.cell, net)?;
        }
        Ok(())
    }

    /// Groups of poly columns that carry the net.
    fn groups(&self, net: &str) -> Vec<usize> {
        let mut groups: Vec<usize> = self.gates.iter().filter(|g| g.net == net).map(|g| g.group).collect();
        groups.dedup();
        groups
    }

    /// Heights where a further contact fits on a column: legal for the net, and Cnt.b from
    /// the column's other contacts.
    fn heights(&self, net: &str, site: usize) -> Vec<i64> {
        let apart = self.tech.rule("Cnt.a") + self.tech.rule("Cnt.b");
        let gate = &self.gates[site];
        gate.candidates
            .iter()
            .copied()
            .filter(|y| self.placed[site].iter().all(|p| (p - y).abs() >= apart))
            .filter(|y| self.legal(&gate_landing(self.tech, gate.x, *y), net))
            .collect()
    }

    /// Sources for a search: the net's Metal1 so far, and a new contact on any column of a
    /// group already joined, since the poly carries the net there.
    fn sources(&self, net: &str, joined: &[usize]) -> Vec<Source> {
        let mut sources = vec![Source::Tree];
        for (site, gate) in self.gates.iter().enumerate() {
            if joined.contains(&gate.group) {
                sources.extend(self.heights(net, site).into_iter().map(|y| Source::Gate(site, y)));
            }
        }
        sources
    }

    /// Joins every piece of the net's Metal1 and every group of its poly columns, in Metal1
    /// or through a column's poly.
    fn connect(&mut self, net: &str) -> Result<(), Error> {
        let mut pieces = components(&self.metal(net));
        let groups = self.groups(net);
        let mut joined: Vec<usize> = Vec::new();
        let mut tree: Vec<Rect> = if pieces.is_empty() { vec![] } else { pieces.remove(0) };
        let mut retries = 0;
        if tree.is_empty() {
            // a net on gates only starts from its first group; a lone group is left to the
            // access step, which places its contact where the pin's points can reach it
            match groups.first() {
                Some(first) if groups.len() > 1 => joined.push(*first),
                _ => return Ok(()),
            }
        }
        loop {
            let open: Vec<usize> = groups.iter().copied().filter(|g| !joined.contains(g)).collect();
            if pieces.is_empty() && open.is_empty() {
                return Ok(());
            }
            let mut goals: Vec<Goal> = (0..pieces.len()).map(Goal::Metal).collect();
            for (site, gate) in self.gates.iter().enumerate() {
                if open.contains(&gate.group) {
                    goals.extend(self.heights(net, site).into_iter().map(|y| Goal::Gate(site, y)));
                }
            }
            let sources = self.sources(net, &joined);
            let found = self.search(net, &tree, &sources, &goals, &pieces);
            let mut added = None;
            if let Some((path, source, goal)) = &found {
                added = self.try_commit(net, path, *source, *goal);
                if added.is_none() {
                    retries += 1;
                    if retries <= RETRIES {
                        continue;
                    }
                }
            }
            let (Some((_, _, goal)), Some(added)) = (found, added) else {
                let what = match open.first() {
                    Some(group) => {
                        let columns: Vec<String> =
                            self.gates.iter().filter(|g| g.group == *group).map(|g| g.column.to_string()).collect();
                        format!("the gate on column {}", columns.join(" and "))
                    }
                    None => "a piece of its Metal1".to_string(),
                };
                return Err(Error(format!("{}: net {} cannot be connected ({})", self.cell.name, net, what)));
            };
            self.banned.clear();
            retries = 0;
            tree.extend(added);
            match goal {
                Goal::Metal(i) => tree.extend(pieces.remove(i)),
                Goal::Gate(site, _) => joined.push(self.gates[site].group),
                Goal::Access(..) => unreachable!("access points are placed after the net is joined"),
            }
        }
    }

    /// Lays a path with the contacts at its ends; undoes it and bans the nodes at fault when
    /// it leaves a notch or a neck in the net's Metal1.
    fn try_commit(&mut self, net: &str, path: &[(usize, usize)], source: Source, goal: Goal) -> Option<Vec<Rect>> {
        let mark = self.cell.shapes.len();
        let placed = self.placed.clone();
        if let Source::Gate(site, y) = source {
            self.place_gate(net, site, y);
        }
        self.lay(net, path);
        match goal {
            Goal::Gate(site, y) => {
                self.place_gate(net, site, y);
            }
            Goal::Access(x, y) => {
                let (half_x, half_y) = self.tech.via1_landing();
                self.cell.metal(net, Rect::centred(x, y, half_x, half_y));
            }
            Goal::Metal(_) => {}
        }
        let added: Vec<Rect> =
            self.cell.shapes[mark..].iter().filter(|s| s.layer == Layer::Metal1).map(|s| s.rect).collect();
        let faults = notch::faults(self.tech, &self.metal(net));
        let mut fresh = faults.iter().filter(|(a, b)| added.contains(a) || added.contains(b)).peekable();
        if fresh.peek().is_none() {
            return Some(added);
        }
        let before = self.banned.len();
        for (a, b) in fresh {
            let (new, old) = if added.contains(a) { (a, b) } else { (b, a) };
            for node in path {
                let square = self.square(node.0, node.1);
                if overlaps(&square, new) && square.gap(old) < self.space {
                    self.banned.insert(*node);
                }
            }
        }
        // no node to blame: the next search must still differ, so the approach to the goal
        // is banned, never the goal itself
        if self.banned.len() == before {
            if let Some(approach) = path.len().checked_sub(2).map(|i| path[i]) {
                self.banned.insert(approach);
            }
        }
        self.cell.shapes.truncate(mark);
        self.placed = placed;
        None
    }

    fn place_gate(&mut self, net: &str, site: usize, y: i64) -> Rect {
        self.placed[site].push(y);
        let x = self.gates[site].x;
        gate_contact(self.tech, &mut self.cell, net, x, y)
    }

    /// Draws a path of grid nodes as straight runs of minimum-width Metal1.
    fn lay(&mut self, net: &str, path: &[(usize, usize)]) -> Vec<Rect> {
        let mut rects = Vec::new();
        let mut start = 0;
        for i in 1..=path.len() {
            let turn =
                i == path.len() || (i >= start + 2 && (path[i].0 == path[i - 1].0) != (path[i - 1].0 == path[i - 2].0));
            if turn {
                let (a, b) = (path[start], path[i - 1]);
                let rect = self.square(a.0, a.1).union(&self.square(b.0, b.1));
                rects.push(rect);
                start = i - 1;
            }
        }
        for rect in &rects {
            self.cell.metal(net, *rect);
        }
        rects
    }

    /// Shortest legal path on the grid from the tree or a start to any goal, bends costed.
    fn search(
        &self,
        net: &str,
        tree: &[Rect],
        sources: &[Source],
        goals: &[Goal],
        pieces: &[Vec<Rect>],
    ) -> Option<Found> {
        let (nx, ny) = (self.xs.len(), self.ys.len());
        let index = |ix: usize, iy: usize, dir: usize| (iy * nx + ix) * 5 + dir;
        let mut cost = vec![i64::MAX; nx * ny * 5];
        let mut back: Vec<Option<usize>> = vec![None; nx * ny * 5];
        let mut origin: Vec<Option<Source>> = vec![None; nx * ny];
        let mut heap = BinaryHeap::new();
        let waiting = self.waiting(net);
        let mut node_ok: BTreeMap<(usize, usize), bool> = BTreeMap::new();
        let mut ok = |ix: usize, iy: usize, router: &Router| -> bool {
            *node_ok
                .entry((ix, iy))
                .or_insert_with(|| !router.banned.contains(&(ix, iy)) && router.legal(&router.square(ix, iy), net))
        };
        for ix in 0..nx {
            for iy in 0..ny {
                let square = self.square(ix, iy);
                let mut start = None;
                for source in sources {
                    match source {
                        Source::Tree => {
                            if tree
                                .iter()
                                .any(|r| overlaps(r, &square) && notch::firmly_joined(r, &square, self.half * 2))
                            {
                                start = Some(*source);
                                break;
                            }
                        }
                        Source::Gate(g, y) => {
                            if self.xs[ix] == self.gates[*g].x && self.ys[iy] == *y {
                                start = Some(*source);
                            }
                        }
                    }
                }
                if let Some(source) = start {
                    let entry = if source == Source::Tree { 0 } else { CONTACT };
                    if ok(ix, iy, self) && entry < cost[index(ix, iy, 4)] {
                        cost[index(ix, iy, 4)] = entry;
                        origin[iy * nx + ix] = Some(source);
                        heap.push(Reverse((entry, ix, iy, 4usize)));
                    }
                }
            }
        }
        while let Some(Reverse((c, ix, iy, dir))) = heap.pop() {
            if c > cost[index(ix, iy, dir)] {
                continue;
            }
            if let Some(goal) = self.reached(ix, iy, goals, pieces) {
                let mut path = vec![(ix, iy)];
                let mut state = index(ix, iy, dir);
                while let Some(previous) = back[state] {
                    let node = previous / 5;
                    path.push((node % nx, node / nx));
                    state = previous;
                }
                path.reverse();
                let (sx, sy) = path[0];
                let source = origin[sy * nx + sx].expect("a path starts at a source");
                return Some((path, source, goal));
            }
            for (next_dir, (dx, dy)) in [(1i64, 0i64), (-1, 0), (0, 1), (0, -1)].iter().enumerate() {
                let (jx, jy) = (ix as i64 + dx, iy as i64 + dy);
                if jx < 0 || jy < 0 || jx >= nx as i64 || jy >= ny as i64 {
                    continue;
                }
                let (jx, jy) = (jx as usize, jy as usize);
                if !ok(jx, jy, self) {
                    continue;
                }
                let edge = self.square(ix, iy).union(&self.square(jx, jy));
                if !self.legal(&edge, net) {
                    continue;
                }
                let mut crowd = 0;
                let mut shuts = false;
                for landings in &waiting {
                    let taken = landings.iter().filter(|l| l.gap(&edge) < self.space).count();
                    if taken == landings.len() {
                        shuts = true;
                    } else if taken > 0 {
                        crowd = CROWD_PER_UM * edge.width().max(edge.height()) / 1000;
                    }
                }
                if shuts {
                    continue;
                }
                let step = (self.xs[jx] - self.xs[ix]).abs() + (self.ys[jy] - self.ys[iy]).abs();
                let bend = if dir != 4 && dir != next_dir { BEND } else { 0 };
                let total = c + step + bend + crowd;
                let state = index(jx, jy, next_dir);
                if total < cost[state] {
                    cost[state] = total;
                    back[state] = Some(index(ix, iy, dir));
                    if origin[jy * nx + jx].is_none() {
                        origin[jy * nx + jx] = origin[iy * nx + ix];
                    }
                    heap.push(Reverse((total, jx, jy, next_dir)));
                }
            }
        }
        None
    }

    /// Contact landings still open to each other net's groups that have no contact yet.
    fn waiting(&self, net: &str) -> Vec<Vec<Rect>> {
        let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
        for (site, gate) in self.gates.iter().enumerate() {
            let group_placed =
                self.gates.iter().enumerate().any(|(other, g)| g.group == gate.group && !self.placed[other].is_empty());
            if gate.net == net || group_placed {
                continue;
            }
            let landings = self.heights(&gate.net, site).into_iter().map(|y| gate_landing(self.tech, gate.x, y));
            groups.entry(gate.group).or_default().extend(landings);
        }
        groups.into_values().filter(|l| !l.is_empty()).collect()
    }

    fn reached(&self, ix: usize, iy: usize, goals: &[Goal], pieces: &[Vec<Rect>]) -> Option<Goal> {
        let square = self.square(ix, iy);
        let (x, y) = (self.xs[ix], self.ys[iy]);
        goals.iter().copied().find(|goal| match goal {
            Goal::Metal(i) => {
                pieces[*i].iter().any(|r| overlaps(r, &square) && notch::firmly_joined(r, &square, self.half * 2))
            }
            Goal::Gate(g, gy) => self.gates[*g].x == x && *gy == y,
            Goal::Access(ax, ay) => *ax == x && *ay == y,
        })
    }

    /// Via1 landings where Metal2 and Metal1 tracks cross: every one the pin's Metal1 already
    /// covers, then wired ones until the pin has two.
    fn access(&mut self, net: &str) -> Result<(), Error> {
        let (half_x, half_y) = self.tech.via1_landing();
        let m1 = self.tech.m1_pitch();
        let m2 = self.tech.m2_pitch();
        // every crossing of a Metal2 track with a usable Metal1 track, the cell's edges aside
        let mut crossings: Vec<AccessPoint> = Vec::new();
        for j in self.tech.access_tracks() {
            for k in (1..self.cell.width / m2).filter(|k| k * m2 < self.cell.width) {
                crossings.push(AccessPoint {
                    pin: net.into(),
                    x: metal2_x(self.tech, k),
                    y: j * m1,
                    metal1: j,
                    metal2: k,
                });
            }
        }
        let landing = |point: &AccessPoint| Rect::centred(point.x, point.y, half_x, half_y);
        let metal = self.metal(net);
        for point in &crossings {
            let rect = landing(point);
            if metal.iter().any(|r| notch::firmly_joined(r, &rect, 2 * self.half))
                && self.legal(&rect, net)
                && self.fits(net, &rect)
            {
                self.cell.metal(net, rect);
                self.cell.add_access(point.clone());
            }
        }
        let mut retries = 0;
        while self.count(net) < 2 {
            let tree = self.metal(net);
            let taken: Vec<(i64, i64)> =
                self.cell.access().iter().filter(|a| a.pin == net).map(|a| (a.x, a.y)).collect();
            let open: Vec<&AccessPoint> = crossings
                .iter()
                .filter(|p| !taken.contains(&(p.x, p.y)))
                .filter(|p| self.legal(&landing(p), net) && self.fits(net, &landing(p)))
                .collect();
            let goals: Vec<Goal> = open.iter().map(|p| Goal::Access(p.x, p.y)).collect();
            // a pin on gates only has no Metal1 yet: every column of its groups may start
            let joined = self.groups(net);
            let sources = self.sources(net, &joined);
            let found = self.search(net, &tree, &sources, &goals, &[]);
            if let Some((path, source, goal)) = &found {
                if self.try_commit(net, path, *source, *goal).is_some() {
                    if let Some(point) = open.iter().find(|p| Goal::Access(p.x, p.y) == *goal) {
                        self.cell.add_access((*point).clone());
                    }
                    self.banned.clear();
                    retries = 0;
                    continue;
                }
                retries += 1;
                if retries <= RETRIES {
                    continue;
                }
            }
            return Err(Error(format!(
                "{}: pin {} has {} access point{}, at least 2 are needed",
                self.cell.name,
                net,
                self.count(net),
                if self.count(net) == 1 { "" } else { "s" }
            )));
        }
        self.banned.clear();
        Ok(())
    }

    /// A landing added to a pin's metal must not leave a notch against the pin's own shapes.
    fn fits(&self, net: &str, rect: &Rect) -> bool {
        let mut shapes = self.metal(net);
        shapes.push(*rect);
        notch::faults(self.tech, &shapes).is_empty()
    }

    fn count(&self, net: &str) -> usize {
        self.cell.access().iter().filter(|a| a.pin == net).count()
    }

    /// Final checks on the whole cell, then pin shapes and labels.
    fn finish(&mut self) -> Result<Cell, Error> {
        for gate in &self.gates {
            let contacts = self
                .gates
                .iter()
                .enumerate()
                .filter(|(_, g)| g.group == gate.group)
                .map(|(site, _)| self.placed[site].len())
                .sum::<usize>();
            if contacts == 0 {
                return Err(Error(format!("{}: the gate on column {} has no contact", self.cell.name, gate.column)));
            }
        }
        avrow_geom::spacing(self.tech, &self.cell)?;
        let mut nets: Vec<String> = self.cell.on(Layer::Metal1).filter_map(|s| s.net.clone()).collect();
        nets.sort();
        nets.dedup();
        for net in nets {
            notch::check(self.tech, &self.cell, &net)?;
            self.joined_through_poly(&net)?;
        }
        self.cell.mark_pins();
        Ok(self.cell.clone())
    }

    /// Every net in one piece, counting a column's poly as a link between its contacts, and
    /// every piece of Metal1 at least M1.d in area.
    fn joined_through_poly(&self, net: &str) -> Result<(), Error> {
        let pieces = components(&self.metal(net));
        for piece in &pieces {
            let area = union_area(piece);
            if area < self.tech.rule("M1.d") * 1000 {
                return Err(Error(format!(
                    "{}: a piece of {} covers {} nm2 of Metal1, less than M1.d",
                    self.cell.name, net, area
                )));
            }
        }
        let mut links: Vec<Vec<usize>> = Vec::new();
        for group in self.groups(net) {
            let mut touched = Vec::new();
            for (site, gate) in self.gates.iter().enumerate().filter(|(_, g)| g.group == group) {
                for y in &self.placed[site] {
                    let landing = gate_landing(self.tech, gate.x, *y);
                    if let Some(i) = pieces.iter().position(|p| p.iter().any(|r| overlaps(r, &landing))) {
                        touched.push(i);
                    }
                }
            }
            links.push(touched);
        }
        let mut reached = vec![false; pieces.len()];
        if let Some(first) = reached.first_mut() {
            *first = true;
        }
        loop {
            let mut grew = false;
            for link in &links {
                if link.iter().any(|i| reached[*i]) {
                    for i in link {
                        if !reached[*i] {
                            reached[*i] = true;
                            grew = true;
                        }
                    }
                }
            }
            if !grew {
                break;
            }
        }
        if reached.iter().any(|r| !r) {
            return Err(Error(format!("{}: Metal1 of net {} is in more than one piece", self.cell.name, net)));
        }
        Ok(())
    }
}

/// The centre of Metal2 track `k`, where the router puts the columns of its grid and the
/// access points' landings.
fn metal2_x(tech: &Tech, k: i64) -> i64 {
    k * tech.m2_pitch()
}

/// Overlap of positive area.
fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// A net's pieces of Metal1, the largest first, so that a search grows from the most metal.
fn components(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut found = avrow_geom::pieces(rects);
    found.sort_by_key(|p| std::cmp::Reverse(union_area(p)));
    found
}

#[cfg(test)]
mod tests;
